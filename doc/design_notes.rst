Design notes
============

These notes keep each design failure met while building the first cut, with its cause and fix, and the
run time of each bench. Figures are from the schematic unless a note says otherwise.

Ring core
---------

- **No oscillation at all.** The follower loads lost about 8.7 mS a node (Cgd and Cgb on the gate node, gmb
  and gds), far more than a 0.5 mA cross-coupled pair cancels. The followers now sit in their own p-well with
  the body at the source, are wide with L = 0.5 um, and have Rg of about 10 kOhm, and the pair has L = 0.25 um.
  The loss is about 3 mS a node.
- **Tuning direction the wrong way round.** A lower Rg gives less inductance, so a stronger triode pfet raises
  the frequency. The V/I output diode moved to the tune_p drain.
- **Stopped ring still oscillating, worst at ss_cold.** The ring nodes sit near 1.05 V, so a shunt nfet with its
  body at vss, or a pfet from the rail, had almost no overdrive. The shunt is two 80 um lvt devices in series
  with their p-well at the middle node.
- **Bank switch model failure at ff_cold.** An nfet_01v8 with 3 um fingers at L = 0.15 um aborts at -40 C with
  "u0 is not positive". The switches are one 6 um finger.
- **f(15) too high at ff_cold.** The unit capacitor was too small (2.415 GHz against 2.39 GHz). The unit MIM
  grew from 4.0 to 4.1 um.
- **Swing collapse with a 0.4 mA cross-pair tail** (about 300 mVpp at the ring). Back to 0.5 mA.

Tuning converter
----------------

- **Tails in triode.** With one input at 0.7 V, mirror tails from nbias sat at about 0.09 V at ss_cold. The tails
  are res_high_po resistors, so nbias is not used in tune_vi and its gain follows the input pair's threshold
  over the corners.
- **Output offset.** The pair drains sat at unequal voltages. A matching dummy diode pfet sits on the other side.
- **tune_down under 5% at ff, 3.6 V, -40 C, high passives.** At the fast corners the output diode still
  conducted at -0.4 V (vctrl 1.02 to 1.11 V against 1.24 V at tt), because the centre current there is larger
  than the pair's swing, so the triode pfets never turned off and the band bench gave 4.60% at that crossing.
  The degeneration resistor went from 3.0 to 1.6 kOhm. The diode now turns off before -0.4 V at every corner
  (vctrl 1.27 to 1.54 V, DC runs of the converter alone), vctrl at zero tune moved by less than 1 mV, and the
  crossing gives 5.04% (band bench).

Regulator and bias
------------------

- **Phase margin against supply rejection.** With a plain Miller capacitor the margin was 59 degrees at
  -33 dB rejection, and doubling the amplifier current for -36 dB dropped it to 41 degrees. A res_high_po zero
  resistor in series with a 1.8 pF Miller capacitor, and a 160 uA tail, give 75 degrees and -35.5 dB at tt
  with the stand-in load.
- **Margin collapse from the divider node.** The input gate capacitance on the 13 kOhm feedback node made a
  pole near 150 MHz. A 0.2 pF MIM across the top divider resistor cancels it.
- **Amplifier tail at 30 mV from triode at ss_cold.** Half the current density (20 um diode, 160 um tail) gives
  57 mV.
- **Rail decoupling against margin.** More than 5 pF on vreg lowers the output pole, so the on-block
  decoupling stays at 5 pF.
- **Cascode gate from vreg.** A gate taken from vreg holds the regulator at 0 V on a slow ramp from a
  discharged rail (second review, S1). The gate comes from a res_high_po string at 5/11 of vdd3v3.

CML buffers and divider
-----------------------

- **Latches lost their state.** Hold-pair gm R was about 0.9. Stage-1 data and hold pairs are 6 um with
  1.5 kOhm loads, scaled down the chain.
- **Wrong ratio at 0.5 to 0.8 GHz.** Slow sine crossings let stage 1 self-oscillate inside a crossing. Stage-1
  loads of 1.5 kOhm moved the low limit from 1.0 to 0.65 GHz.
- **Clock-pair tails at 0.13 V in stages 2 to 4.** Wider clock pairs and followers bring them to 0.23 to
  0.29 V at tt.
- **No Vds for the cml2cmos input pair** behind a pfet diode from a 1.6 V input. The divider output goes
  through followers to about 0.9 V into a low-density lvt pair.
- **Duty cycle 47.3% at 281 MHz.** The mirror output rose slower than it fell. A wider nfet in the first
  inverter gives 49.3%.
- **Buffers below their nominal current (open).** The lvt Vgs is about 0.8 V at the buffer's density, so with
  a 0.95 V input common mode the tail node sits at 0.1 to 0.2 V and the buffers run at 1.6 to 1.8 mA instead
  of 2 mA. The swing margin is large, so this stays for now.

Re-centring for the drawn core
------------------------------

- **Well junctions pulled the band down.** The followers' isolated p-wells sit on the ring nodes, and the kit's
  p-well to deep n-well junction adds about 70 to 90 fF a node. With an estimate of 250 um2 and 66 um a well,
  f(0) at ss_hot fell to 2.45 GHz (scratch deck, schematic). Followers of 160 um and shunt switches of 50 um
  brought it back to 2.62 GHz, with the ring still stopped at ss_cold (0.06 mVpp after 10 ns).
- **Kit junction stalled the timestep.** The kit's pw2dn subcircuit carries a 3.6 Ohm series resistance at
  these areas, which makes a node with a time constant under a picosecond; a 2 ns transient of the analog top
  did not finish in 150 s, against 4 s with plain capacitors. The well junctions use the kit's card without
  series resistance (``sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor``), whose corner multipliers
  ``circuit/pw2dn_corner.spice`` takes from the combined models' junction parameter. The two cards agree
  within 0.1% at tt (0.382 fF/um2 and 0.374 fF/um at zero bias). The deep n-well's own junction to the
  substrate (ps2dn) stalls the same way; it sits on vreg beside 5 pF and is left to the extraction.
- **Extracted core 14% slow.** The drawn wiring, straps and MIM fringe put about 172 fF on each ring node at
  tt against a 10 fF estimate, so f(0) at ss_hot was 2.30 GHz on the extracted core alone (core bench), under
  the 2.50 GHz that coverage needs. A schematic with 160 fF added a node stood in for the extraction while
  re-centring: 3.0 mA tails gave 2.40 GHz, 3.5 mA 2.60 GHz but f(15) at ff_cold 2.44 GHz, a 0.7 mA cross-pair
  tail more swing but 2.32 GHz. The ring now has 3.4 mA tails and 4.3 um bank units (2.56 GHz at ss_hot and
  2.31 GHz at ff_cold on that stand-in), and the output buffers' loads went from 0.45 to 0.55 kOhm, since the
  swing at the mixer gates at code 15 and ff_cold had fallen to 774 mVpp (843 mVpp after).
- **Common-mode relaxation from a kick.** With 3.4 mA tails the extracted core at ss_hot, code 0, ran in the
  ring mode for about 25 ns after the band bench's 0.3 V kick and then fell into a slow relaxation: all four
  ring nodes swinging together between 0.4 and 1.55 V, the follower gates above vreg and the tail node at
  10 to 20 mV, so the pairs and tails sat in triode (scratch deck of the analog top, 40 ns). The tail node
  rests at 0.27 V there, so the pairs turn into common-source stages for the common mode once the swing
  pulls it down, and the followers' gate networks ring with them. A 0.34 mA cross-pair tail made it come
  sooner (20 ns), since the smaller ring swing holds the common mode less. Tails of 3.0 mA held the ring mode
  through 40 ns at ss_hot and ss_cold from the same kick in the analog top; 3.2 mA put f(15) at ff_cold at
  2.40 GHz. The core bench, which runs the drawn core alone on an ideal 1.8 V rail, still fell into the
  relaxation at code 0 at ss_hot (no period in 20 to 30 ns) and ss_cold (1.34 GHz) with 3.0 mA tails
  (``signoff run signoff/vco_core.toml``), and at ss_hot and ss_cold from its own kick the two stages' common
  modes swung in anti-phase between 0.6 and 1.4 V at 0.8 GHz with the tails in triode.
- **Common-mode damping.** A capacitor from each stage's cross-pair tail to vss ends the relaxation. At high
  frequency it makes the cross pair a diode-connected load for the common mode, while the differential mode
  sees that node as a virtual ground anyway. It also lowers the frequency (code 0 at tt: 3.07 GHz without and
  2.96 GHz with 2 pF), so it is kept small. Ideal capacitors of 0.5, 1 and 2 pF settled into the ring mode
  within 3 to 9 ns at ss_hot, and 2 pF did at ss_cold (scratch runs of the core bench). Each stage now has a
  1 pF MIM, 22.1 um square. With it the core bench gives f(0) of 2.574 GHz and f(15) of 1.513 GHz at ss_hot
  (span 51.9%), and 3.152 and 1.848 GHz at ss_cold (span 52.1%) (``signoff sim signoff/vco_core.toml core``,
  extracted core). From 20 to 30 ns the common mode of ip and in stays within 13 mV at code 0 and 5 mV at
  code 15 at ss_hot, and within 17 mV at code 0 at ss_cold, with Q lagging I by 90.0 to 90.1 degrees. The tail
  node sits at 0.24 to 0.26 V and the cross-pair tail at 0.38 to 0.42 V at ss_hot, and at 0.19 to 0.21 V and
  0.31 to 0.33 V at ss_cold (scratch copy of the core bench). With the capacitors the core bench holds the
  ring mode at all four corners, span 45.9% (ff_cold) to 52.0%, and the analog top meets every row that has a
  bench at every corner (``.ci/run`` in a fresh clone). The capacitor also raised the swing at the mixer
  gates, to 977 mVpp at ff_cold from 820.
- **Coverage on the extracted core.** With 3.0 mA tails and the damping capacitors the band bench gives f(0)
  of 2.570 GHz at ss_hot and f(15) of 2.313 GHz at ff_cold, against 2.50 and 2.38 GHz, and a largest step
  (code 0 to 1) of 3.55% at tt (``.ci/run`` in a fresh clone). Before the capacitors the same bench gave
  2.608 and 2.315 GHz.
- **Off bank drains floated.** An off switch's drain had no DC path, so code 0 depended on the drains' history.
  Each bit's drain now has a res_high_po to the inverted bit, 80 kOhm for bit 0 and halved for each bit, so
  every drain settles in about 3.3 ns and carries no current while its switch is on. A uniform 20 kOhm left
  bit 3 at 6.6 ns.
- **Shunt middle node floated** at 0.9 to 1.0 V while the ring ran. A 20 kOhm res_high_po to vss holds it,
  and the switched-on devices override it while the ring is stopped.

Repairs of the first cut
------------------------

- **Tuning converter tuned on the common mode** (441 MHz/V at tt, 73% of the differential gain). A pfet
  mirror folds the tune_n drain current onto vctrl, so the common mode cancels, and a degenerated lvt sink
  from a filtered 7/12 tap of vreg sets the zero-tune current. An l = 0.15 pair left a ratio of 0.06 to 0.09,
  because its drains sit 0.25 V apart; l = 0.25 gives 0.025 to 0.045 (band scratch deck at code 8,
  schematic). Mirror tails from nbias put 22 nV/rtHz on vctrl and sat within 11 to 70 mV of triode, so the
  tails stay resistors. While hold is asserted, transmission gates disconnect the pins and both gates sit at
  vreg/2. The converter now draws 417 uA at tt.
- **Divider free-ran with the ring stopped** (up to 620 MHz at ff_cold). With ip = in the stage-1 latches
  self-oscillate on a zero clock. div16 has a run port, and a 1 um lvt park device beside each stage-1 clock
  transistor holds the master and lets the slave track while run is low, with no tail switched. 3 um park
  devices cost 20 mV of input sensitivity.
- **Divide ratio 2 to 6 at ff, 3.0 V, 85 C, low passives, code 15** (1.99 GHz). The pre-buffer's gain there
  was 0.9, so a 0.39 V ring swing became a 0.35 V clock that could not steer the stage-1 clock pairs. The
  pre-buffer's loads went to 1.8 kOhm (gain about 2), with a 0.8 kOhm shared resistor that keeps its output
  near 1.0 V, and the stage-1 latch loads to 1.8 kOhm. The ratio is 16 at codes 0, 8 and 15 at every corner
  and crossing (whole analog circuit, schematic).
- **Bias noise set the phase noise.** The reference diode's noise (11.8 nV/rtHz at 1 MHz at tt, ``.noise``,
  schematic) reached every tail, and the ring moves 9.65 GHz/V with its tail bias (two 30 ns transients at
  100 and 102 uA of bench current), so L = K^2 S_v / (2 df^2) gave -81.9 dBc/Hz from that term alone. The
  ring's tails now sit behind a 100 kOhm and 60 pF low-pass in the bias block, which leaves 1.07 nV/rtHz at
  1 MHz, resistor included, and -102.7 dBc/Hz: 16 dB under the ring's own -86.8 dBc/Hz. While the ring is
  stopped an nfet bypasses the resistor, so the filter settles with the reference diode long before reset
  release and opens only when the ring starts. vctrl carries 8.6 nV/rtHz at 1 MHz at tt (tune_vi alone with
  its 1 kOhm sources, schematic); with the first cut's 1.3 GHz/V that is about -102 dBc/Hz.
- **Regulator rejection against start-up peak.** A 1.8 pF Miller capacitor ties the pass gate to vreg, so
  the 3.3 V ripple appears across the pass device's gate and source: -32.3 dB at ss_hot. 0.8 pF gave -39.4 dB
  there but a 2.04 V peak at ff_cold on the 1 us ramp, over the 1.98 V limit; a 320 uA amplifier tail made the
  peak worse (2.01 V). 1.25 pF gives -35.5 dB at ss_hot and a 1.95 V peak at ff_cold (``signoff sim`` of
  ldo_loop and ldo_startup, schematic). The gain margin is 19.9 dB at tt, at the first -180 degree crossing
  near 560 MHz.
- **ldo_startup with the real load.** With the divider static under reset, both ramps now load the regulator
  with the 1.8 V domain itself, and the stand-in mirrors and their 20 pF estimate are gone. The 10 ms ramp runs
  in seconds because nothing in the domain switches.
- **Quadrature measurement miscounted periods on noise.** At the bench's 2 ps sampling, 5% rms noise near a
  zero crossing made extra rising crossings; a synthetic 87 degree pair read -145.8 degrees at 4.7 GHz. A
  crossing now counts only after the signal has fallen below a quarter of its amplitude; the same case reads
  87.07 degrees (``tests/cases/iq_87_noisy.txt``).
- **pip refused the system Python** on a distribution's python3. The Makefile makes a virtual environment in
  ``build/venv`` and puts it first on the path, so the benches' python3 is the environment's.

Drawn core
----------

``layout/vco_core.py`` draws the core with ``klayout.db``. Each stage sits in one deep n-well on vreg, split by
n-well dividers into its two follower wells and its shunt well; pairs and cross pairs are interdigitated with
dummies whose terminals share the source net; the banks are MIM arrays with a ring of dummy units; stage q is
stage i mirrored, and the ring links cross in the gap between the stages.

- **vreg joined only through the n-well.** A 0.04 um met1 gap between two n-taps of the ring left vreg in two
  pieces that only the well joined, which LVS reports. Bridged in met1 and nsdm.
- **vreg shorted to vss.** A gate resistor's far head crossed the vss riser; the resistor moved 0.4 um.
- **Small DRC faults:** npc spacing at the dummy pads (merged npc), an nsdm gap in the switch row (one band),
  via enclosures on the gp and vctrl taps and in the control channel (channel pitch 0.7 um).
- **Junction element form.** The kit's pw2dn subcircuit stalled a core-bench transient for over 15 minutes;
  the generated file uses the card without series resistance, as the analog top does.
- **Bench probes on flat names.** The extracted core's inner nets are flat (``xi_tail``), so an ``.ic`` or a
  controlled source on the schematic's path (``xi.tail``) met no node and voided the operating point. The band
  bench starts the bank drains low by stepping the code from 15 to 0 at 2 ns instead of an ``.ic``, and its
  headroom replicas copy the flat nets.
- **Device count.** Magic extracts every gate finger as its own transistor, and ngspice's time grows with the
  count. The 5 um tail and cross-pair-tail fingers were 350 of the core's 672 nfets. They are now 12.5 um
  fingers (60 and 10 a stage, same width and length) in two tail rows and one cross-pair-tail row, so the
  extracted core has 462 nfets and 16 pfets. With 25 um fingers the 30-finger tail row and the 5-finger
  cross-pair tail would not stack within the middle row beside the banks, and side by side they would widen
  every stage by 6.5 um. The cross-pair tail lane moved above the axis, since its row is now at the top.
- **Damping capacitor placement.** The 1 pF MIM sits above the tails, in the free corner between the bank and
  the control channel where no met3 runs. Magic's capm.11 (1.34 um to unrelated met3) leaves 1.36 um a side.
  Its bottom plate joins the tails' vss trunk, and a met4 riser takes its top plate to the cross-pair tail's
  strap. It is square because LVS compares w and l each to 1%.
- **Cut rows off the grid.** The capacitor's first origin was off the 0.01 um grid, so its via3 centres and
  those of the riser's via2 snapped unevenly, and KLayout reported 992 cuts 0.195 um apart (via2.2, via3.2).
  The origin is now rounded to 0.01 um.

Open design targets
-------------------

These are design targets of the plan, not rows of the specification. Figures come from the fresh-clone
``.ci/run`` of commit 96c7748 (extracted core) unless another run is named.

- Swing of 900 mVpp at every corner: met, 978.4 mVpp at ff_cold (landing code 13) and 1109.8 at tt; missed at
  one crossing (843 mVpp, below).
- Tuning of 6% each way: met at every corner, tune_up 6.94% at tt and tune_down 6.59% at ff_cold; tune_down is
  5.04% at ff, 3.6 V, -40 C, high passives (below). Both rows hold their 5% limit everywhere.
- Regulator rejection of -36 dB at every corner: -35.4 dB at ss_hot (-38.7 at tt, -42.4 at ff_cold), missed.
  The gain margin is 21.3 dB or more. With the drawn core's pushing the spur is -26.8 dBc at worst (section
  Supply spur and phase noise).
- Rail movement at enable of 20 mV: 18.6 mV at ss_cold and 19.6 at ss_hot, but 22.2 mV at tt and 24.8 at
  ff_cold, missed. The rail's average moves by at most 0.05 mV and its steady ripple is 7.6 to 14.0 mVpp, so
  there is no lasting step; the excursion comes in the first nanoseconds while the ring's swing grows, and we
  have not separated it further.
- Drain start within 0.1%: code 0 runs 0.54% slower when its drains start at 0 V from code 15 at 2 ns (measured
  from 16 ns) than from the operating point (measured from 8 ns, tt). The drains settle in 3.3 ns by design,
  so the difference is mostly the ring's own settling from two different starts; a longer run would separate
  the two, and was not made.
- Threshold table within 0.2% of each corner's law: 0.23% at ff_cold, missed by 0.03%. One law serves the
  four corners, so its error is the spread of the corners' step ratios (section Model bench).
- Tune common mode within 0.1 of the differential: 0.043 at tt, met. The band bench prints it and the drain
  start at tt only, to keep CI time; the tune converter's own runs gave 0.025 to 0.045 at the four corners
  (schematic, before the degeneration change).

Calibration logic
-----------------

A sweep of the first-cut RTL against a behavioural ring found five faults, now rows L1 to L5 of the review
table with the logic bench cases that show them. The repairs:

- cal_fail is set by any count under half the target, and by a final code whose frequency, carried from the
  last count by the bank step, is more than 4% off the target (two counts more with win_short). A search that
  ends on code 0 last counted at code 1, so that count is carried down by f(0)/f(1) before it is judged.
- The table holds the least count that keeps each trial bit, and the compare is ``>=``. One integer count
  can never be judged closer than half a count to the threshold, so this removes only the extra bias of the
  rounded 1/16 table (up to 0.53 of a count in the 4-cycle window at codes 8 to 10).
- The divider side records the step at each window opening, and the reference side takes a count only when
  that step matches its own. The window chains leave reset as if a window were open.
- win_short is sampled once, in the cycle after reset release.
- Both windows count both div_clk edges, with a window synchroniser and an 8-bit counter on each edge,
  summed to a 9-bit count (targets 244.0 and 30.5).

The logic bench (``bench/logic.py``) runs 53 cocotb checks in Icarus against a ring that follows the table's
bank law, with a continuous divider phase and a seeded random start. It covers targets across the band in
both windows, an exact-count decision at every trial code, bands that cannot reach the target, no div_clk,
div_clk too slow, too fast and stalling, win_short toggling during a search, and reset in every state. Its
``first_step_at_every_phase`` case runs the 4-cycle window against each corner's code-8 frequency from a
model-bench run (schematic with the extracted core) with the divider's start stepped over 32 phases of a
div_clk period, and the bench prints the wrong first steps as ``first_step_wrong`` (row first_step_phases,
0 allowed). The
Icarus reset test (``bench/logic_reset_tb.sv``) counts X or Z on any output after the first reset, over
seeded reset and win_short sequences with div_clk absent, running, stalling and free-running. It checks only
the outputs: a mutation that left an internal step tag unreset gave no unknown output, since Icarus treats X
in an ``if`` as false. Code final came 3.72 to 3.77 us after reset release with the 32-cycle window (bank law
u = 0.05, alpha = 1, f(0) of 2.45 to 3.0 GHz, RTL only), and 0.90 us with the 4-cycle window.

- **Fractional timer.** cocotb refused a 204.09 ns Timer at a 1 ps precision. Delays are rounded to whole
  picoseconds.
- **Write in ReadOnly.** Releasing rst_n right after a search returned in the ReadOnly phase raised an error. A
  restart now waits 1 ns first.
- **Partial first window.** The first ring model slept through the next reset in a long half-period timer and
  kept the old code's rate for half a period. The ring is now a phase accumulator that wakes on code and
  osc_en changes and on every clk_ref edge.
- **First step at the divider's phase.** The 4-cycle window counted rising edges only, so a count was 6.6% of
  frequency, more than the 4.0% between code 8 at ss_cold (2.289 GHz, 14.31 counts) and its threshold
  (14.925). The count came out 14 or 15 with the phase of the divided ring against clk_ref when the window
  opened, which follows the ring's start from noise. The start-up deck took a step as right whenever the
  expected count lay within one count of the threshold, and it runs one noise seed, so one phase, a corner. It
  now judges the step against the simulated frequency alone. Its ss_cold run on that logic counted 14 against
  14.24 expected and dropped bit 3, which is right at that phase (``signoff sim`` of startup, work tree). The
  logic bench's ``first_step_at_every_phase`` found 10 of 32 first steps wrong at ss_cold and 2 of 32 at tt on
  the same logic. The 4-cycle window now counts both edges like the 32-cycle one (target 30.5, 3.3% a
  count), with its tables from the generator, so code 8 at ss_cold gives 28 or 29 counts against a keeping
  count of 30. The case then finds no wrong step in 128, the ss_cold start-up run counts 29 against 28.48
  (error 0.52) and drops bit 3, and the flow gives 0 violations, setup slack +0.218 ns and hold slack
  +0.040 ns (work tree runs). A code 8 between 2.32 and 2.40 GHz can still take either first step, and
  ss_cold is 1.3% below that span. ff, 85 C, low passives and sf, 3.3 V, 27 C lie inside it (section
  Crossings and mismatch).
- **Multiplier for the implied frequency.** Carrying the last count by the step with a multiplier took the
  logic from 420 to 739 generic cells. Generated bound tables replaced it.

Logic flow
----------

``bench/flow.py`` runs jerboa_cal through the kit's stock ORFS flow on sky130hd with ``flow/config.mk`` and
``flow/jerboa_cal.sdc``. clk_ref is timed at 40 MHz and div_clk at 3.556 ns (4.5 GHz / 16, the count that
sets cal_fail), asynchronous to each other, with 5% early and late derates. The flow repairs at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, and the bench then times each corner in
its own OpenROAD session on the routed database with its SPEF. It counts the detailed router's violations,
antenna violations and the markers of the flow's KLayout DRC of the final GDS.

- Crossings keep a bound. The window, the count toggle and rst_n into the div_clk synchroniser are held to
  one div_clk period with ``-ignore_clock_latency``. The counts, full flags and step tag are held to one
  reference period, since they are stable from before the toggle until two reference cycles after it. Hold
  is not timed across the clocks.
- **Crossing bounds too tight.** A first bound of 1.2 ns failed the rst_n path by 0.55 ns and the count bus by
  0.23 ns. The bounds above replaced it.
- **Half-cycle paths in the both-edge counter.** The first both-edge RTL missed setup at the slow corner by
  0.22 ns. The falling-edge window chain was made of set flops (1.14 ns clock to output) and fed the rising
  edge's done logic in half a period, and the counters' saturation compare sat on their enable. The chains
  now hold the closed state inverted on reset flops, the falling chain is seen through one rising-edge flop
  (the toggle goes one div_clk cycle later), and each counter's full flag is set one edge ahead. Setup slack
  was then +0.28 ns at the slow corner and hold slack +0.064 ns at the fast one (work tree run of the bench,
  3.6 minutes, about 11 CPU-minutes with the flow's own threads). With the tables of the fitted bank law the
  same flow gave +0.137 ns and +0.037 ns (work tree runs on 4 and on 8 threads, which agree), and with both
  edges counted in the 4-cycle window +0.218 ns and +0.040 ns (work tree run).
- **One routing thread under sign-off.** signoff sets OMP_NUM_THREADS=1, which nproc follows, so ORFS routed
  on one thread and the flow took 11 minutes at the end of the CI run. The bench sets NUM_CORES to 8.
- **Parallel make above the flow.** Once ``make test`` ran pytest beside the sign-off with ``-j2``, the flow's
  make inherited the job server and failed ("No rule to make target ... 2_1_floorplan.sdc"). The bench drops
  MAKEFLAGS, MFLAGS and MAKELEVEL from the flow's environment.

- **First decision after the start-up run's end.** Seeing the falling chain through a rising flop sends the
  count toggle one div_clk cycle later. At ss_hot (div_clk near 116 MHz) this moved the first decision past
  a reference edge, to 385.6 ns, while the start-up bench stopped at 368 ns, so the fresh-clone CI's ss_hot
  start-up run made no decision and printed no figures. A scratch Icarus testbench (not committed) with
  div_clk at 116 MHz put the decision at 360 ns before the timing change and 385 ns after it. The bench now
  runs to 400 ns, and its ss_hot run (work tree) gave swing 5.63 ns, count error 0.64 and the first step right.
  It now pauses 3 ns after the first decision instead (section Benches).
- **Late divider start.** The same scratch testbench showed that when div_clk starts 35 ns or more after
  enable, the div_clk side has not seen the window closed before it opens, so the first window takes count 0
  and sets cal_fail, while a start 25 ns or less after enable is counted correctly. The RTL before the timing
  change behaves the same. The ss_hot start-up run counts its first window correctly, so the divider starts in
  time there, but we have not measured by how much.

Supply spur and phase noise
---------------------------

The spur bench takes the regulator's rejection from ``.ac`` at 1 MHz on the LDO loaded by the 1.8 V domain
with the ring running. The pushing comes from 20 ns transients of the domain on a bench rail stepped by
+-20 mV after the operating point, and from vdd3v3 stepped by 0.2 V with vreg held. The model adds the two
paths as phasors and takes the spur as narrow-band FM. Stepping after the operating point matters, because
slow nodes such as the tune converter's reference filter stay where they would be at 1 MHz: at tt a 30 mV
shift of the operating point read 524 MHz/V against 375 MHz/V from a step. With vreg held, a 0.2 V step of
vdd3v3 left the ring frequency unchanged to 11 digits at every corner, so the direct path prints 0.00 MHz/V.
Runs of the bench alone (extracted core, code 8) gave:

========  ========  =======  ==============
Corner    Spur      PSR      Vreg pushing
========  ========  =======  ==============
tt        -32.6     -38.7    405 MHz/V
ss_hot    -27.8     -35.4    481 MHz/V
ss_cold   -26.8     -39.1    819 MHz/V
ff_cold   -34.5     -42.4    495 MHz/V
========  ========  =======  ==============

These figures are at code 8, not at the code that calibration lands on. At ss_hot, which lands on code 1, a
copy of the bench with the code set to 1 gave 873 MHz/V and -22.6 dBc, 2.6 dB inside the limit (work tree of
commit a0ca62e, extracted core). The -30 dBc stretch is missed at ss_hot and ss_cold. The pushing at ss_cold,
where the stacks have the least headroom, is the lever, or the -36 dB rejection target at ss_hot.

The phase-noise bench puts twelve 0.25 fC pulses into one ring node, nine periods apart, in one injected run
against one zero-charge reference run with the same breakpoints, at a 4 ps step, side by side. The ISF comes
from the phase step each pulse leaves, fitted as a line before and after it. Each device's noise current comes
from ``.noise`` probes across the pair, cross pair and follower branches, and the gate resistor, tuning pfet
and bank are referred to the node through their transfer at the oscillation frequency. The FM terms of
nbias, vctrl and the tails use gains from short transients. At tt it estimates -88.7 dBc/Hz at 1 MHz: the
ring term -89.3, bias -99.4 and vctrl -102.1 dBc/Hz, with a 1/f^3 corner near 1 kHz. One res_high_po's noise
reads exactly 4kT/R. The follower carries 49% of the ring node's noise and the pair 34%, so the -90 dBc/Hz
stretch would need a larger swing charge or a quieter follower. The estimate leaves out the LDO's own output
noise and the tails' noise near twice the oscillation frequency.

- **Node noise near the oscillation frequency.** Read at the ring node, the noise of a device whose far end
  is not ground rose from 7.4 pA/rtHz at 100 MHz to 189 at 1.78 GHz, because the linearised ring has its
  poles there. A probe across each branch gives each device's own current, flat within 0.1% to 5 GHz.
- **Six digits in echo.** ``echo`` printed 6 digits, a 10 kHz resolution of the ring. The decks set
  ``numdgt=10`` and use ``print``.
- **Runs outside signoff.** Without signoff's start-up file (``ngbehavior=hsa``), a scratch run started on
  another waveform, about 2% off in frequency. Scratch reruns copy that file.
- **Resistor noise one level down.** The kit's sized res_high_po wraps the generic resistor, so its noise
  vectors sit one level deeper. A device is now the first name below the instance.
- **ISF rms 1.3% low** with a linear interpolant of 16 points. It now integrates the squares by trapezoids.
- **First fault candidate not caught.** The Miller network returned to vss instead of vreg left the rejection
  at -35.7 dB at ss_hot, inside the row. The planted fault is a narrow amplifier tail (w = 16 for 160 um),
  which gave -9.2 dBc at ss_hot.

Model bench
-----------

The model bench (``bench/model.py``) runs the whole analog circuit at the 16 codes with zero tune and at code
8 with +-0.4 V of tune, fits the law f = f0 (1 + u (n - delta bits(n)))^-alpha (1 + k tune), five parameters a
corner, by least squares on relative error, and runs jerboa_cal in cocotb against the fitted band with the
32-cycle window. The code it ends on is then run on transistors at zero tune. ``scripts/bank_fit.py`` fits one
law to the step ratios of all four corners, which ``scripts/thresholds.py`` turns into the RTL's tables (u =
0.04706, alpha = 0.9787, delta = 0.1272). That common law misplaces a threshold by 0.23% at most (ff_cold),
against the 0.2% design target, so the accuracy budget (half the largest landing step, one count, the table and
the model's 0.5%) comes to 3.44% against the 4% limit.

The model rows of the fresh-clone ``.ci/run`` of commit 96c7748 (extracted core, the tables above):

========  ==========  ========  ===========  ==========
Corner    Model err   Code      Code final   Centre err
========  ==========  ========  ===========  ==========
tt        0.30%       6         3.721 us     1.05%
ss_hot    0.38%       1         3.771 us     1.26%
ss_cold   0.41%       6         3.721 us     1.30%
ff_cold   0.24%       13        3.721 us     0.45%
========  ==========  ========  ===========  ==========

Before the tables followed the fitted law, ss_cold landed on code 7 at 2.17% from the target (run on the
model's branch with the first-cut logic). The failures met while building the bench:

- **Plain bank law.** f0 (1 + n u)^-alpha missed the 0.5% design target (0.63% at tt). The period steps
  show each bit weighs about 0.1 unit less than its binary weight, as a fixed capacitance on each bit's drain
  node would. The delta term takes it to 0.24 to 0.41%. The tune term is then linear only, and about 1.7% off
  at +-0.4 V, since the tune curve is asymmetric (+7.0% and -10.5% at code 8, tt).
- **Settling from the fixture's .ic.** The initial condition pulls the ring's common mode down, lifts vreg to
  2.07 V and leaves the ring settling for about 15 ns. The fixture now kicks stage i with a 50 fC differential
  pulse instead, and the ring is settled within 6 to 10 periods.
- **Ten-period frequency windows.** The divider repeats a +-1 ps pattern every 16 ring periods, so 10-period
  windows scatter by 0.05 to 0.1%. Every window is 16 periods.
- **Opening a bank switch.** The drain of an opened switch charges slowly against the ring's swing (bit 3
  reached 1.43 V in 24 ns at tt). Codes therefore run in chains whose steps only close switches.
- **One process a code.** Nineteen separate runs took 13 CPU-minutes at tt, mostly the 18 s netlist read of
  each process. Chains grouped into four processes replaced them, and a segment that has not settled (met once,
  at ss_cold) is run again with twice the settling periods.

Crossings and mismatch
----------------------

The crossings run in ``crossings/jerboa_iq.toml`` (``make crossings``) on the extracted core, with the ring's
cross-pair tail capacitors. The function, ldo_loop and ldo_startup figures below come from
``signoff sim crossings/jerboa_iq.toml function band ldo_loop ldo_startup`` at the five crossings and the
start-up figures from ``signoff sim crossings/jerboa_iq.toml startup --corner ff_hot_3v0_low``, both made
before the converter's degeneration change, which leaves vctrl at zero tune within 1 mV. The band figures come
from a second ``signoff sim`` of band at the five crossings with the converter change and the band bench of
this commit.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Swing (mVpp)
     - tune_up (%)
     - tune_down (%)
     - Span (%)
     - Headroom (mV)
     - Phase margin (deg)
     - Peak (V)
   * - ss, 3.0 V, -40 C, low passives
     - 1046
     - 8.47
     - 8.60
     - 40.4
     - 59
     - 87.3
     - 1.963
   * - ff, 3.0 V, 85 C, low passives
     - 843
     - 6.20
     - 9.48
     - 44.3
     - 149
     - 87.7
     - 1.911
   * - ff, 3.0 V, 85 C, high passives
     - 943
     - 5.89
     - 8.67
     - 56.3
     - 153
     - 102.9
     - 1.885
   * - ff, 3.6 V, -40 C, high passives
     - 1189
     - 6.65
     - 5.04
     - 58.8
     - 152
     - 95.5
     - 1.919
   * - ss, 3.6 V, 85 C, high passives
     - 1181
     - 7.19
     - 9.98
     - 51.8
     - 47
     - 99.9
     - 1.917

- Every row with a bench is met at every crossing in the table, except the first step of the start-up row at
  ff, 85 C, low passives (below). The least margins are the span at ss, 3.0 V, -40 C, low passives (40.4%),
  tune_down at ff, 3.6 V, -40 C, high passives (5.04%) and the peak of the rail at start-up at ss, 3.0 V,
  -40 C, low passives (1.963 V against 1.98 V). Supply current is 14.8 mA at most, and the regulator settles
  within 0.87 us.
- The divide ratio is exactly 16 at codes 0, 8 and 15 at every crossing (band bench, counted over the last
  whole period of div_clk).
- Start-up at ff, 3.0 V, 85 C, low passives, the crossing with the highest window count, run with the former
  4-cycle window, which counted rising edges only: full swing 5.6 ns after enable, first count 14 against 14.56
  from the simulated frequency, first step right at the one phase of that run, no div_clk edge while the ring
  was stopped.
- **Start-up row missed: first step at ff, 85 C, low passives and at sf, 3.3 V, 27 C.** With the both-edge
  4-cycle window, code 8 there lies inside the span of 2.32 to 2.40 GHz in which the first step depends on the
  phase of the divided ring against clk_ref, and at some phases the first step goes the wrong way. Code 8 runs
  at 2.331 GHz at ff, 85 C, low passives, at 3.0 V and at 3.6 V alike (the start-up run above read 14.56 rising
  edges, 2.33 GHz), and at 2.352 GHz at sf, 3.3 V, 27 C, typical passives (``signoff sim`` of the model bench
  from a scratch configuration with these three conditions, schematic with the extracted core, commit
  c1f91c3). The logic bench's ``first_step_at_every_phase`` run at these frequencies from a scratch copy
  (RTL in cocotb against the behavioural ring, commit c1f91c3) kept bit 3 at 4 of 32 phases at ff at both
  supplies (counts 29 or 30 against a keeping count of 30) and at 12 of 32 at sf. A scratch case in the same
  copy ran the whole search on each condition's 16 code frequencies from that model bench at 32 phases: the
  4-cycle window ended on code 8 at those phases (4.5% low at ff, 3.6% low at sf) and on code 6 or 7 at the
  others, and the 32-cycle window ended on code 7 at all 32 phases of each condition. The case is listed, not
  mended: a count of the 4-cycle window is 3.3%, and its phase is random, so some condition inside the ranges
  always puts code 8 within a count of its threshold.
- Parked divider at ss, 3.0 V, 85 C, low passives, a crossing not in the table above: with osc_en low the
  divider runs by itself, 17 rising edges of div_clk from reset release at 5 ns to enable at 78.6 ns (about
  230 MHz), while the ring stays stopped (5.5 mVpp). The start-up rows hold there with the both-edge 4-cycle
  window: full swing 5.0 ns after enable, first count 25 against 25.84, first step right (``signoff sim`` of
  startup at that crossing from a scratch configuration, work tree of commit a0ca62e).
- The design targets are missed at some crossings: swing 843 mVpp at ff, 3.0 V, 85 C, low passives (900),
  tune_up 5.89% and tune_down 5.04% (6%).

``make mismatch`` ran the quadrature bench with 100 mismatch samples at tt (``signoff sim signoff/jerboa_iq.toml
quadrature --corner tt --samples 100``, extracted core, before the converter change): the phase of Q behind
I was 90.02 degrees on average with a sigma of 0.21 degrees, from 89.56 to 90.51, so the worst error was
0.51 degrees (sample 9, the same as the 16-sample row in CI). The run took 35 minutes on three cores.

Benches
-------

- **Start-up transient stalled at 10 ns** ("timestep too small"). The 10 ps samples of the seeded noise
  sources made breakpoints that coincided with the reference clock's edges. The samples start 3.3 ps late.
- **Largest step of 10 ps.** With the core extracted a 25 ns run took about two minutes at the benches' first
  4 ps largest step. The benches now let the step grow to 10 ps. At code 8 and tt on the extracted core
  (scratch copy of the band bench's code-8 run) the ring ran at 2.2519 GHz with 2 ps steps, 2.2515 with 4 ps,
  2.2507 with 6 ps, 2.2492 with 10 ps and 2.2373 with 20 ps, and the run took 114 s at 4 ps against 52 s at
  10 ps. The 10 ps figures are 0.12% low, which is small beside every margin of the band.
- **Divide ratio read as a time ratio.** The band bench divided one early div_clk period by the ring period
  measured from 16 ns, and read 15.7 to 15.97 while the ring was still settling. Counting the ring's rising
  crossings within the first div_clk period then read 17 once (code 8, ff, 3.6 V, -40 C, high passives),
  because the divider's first periods after the operating point are irregular while its latches leave their
  balanced state. The bench now counts the interpolated crossings within the last whole div_clk period of
  the run, which reads 16 at every corner and crossing.
- **Start-up noise only around enable.** The start-up bench's seeded noise sources made a breakpoint every
  10 ps for all 368 ns, although the ring is stopped before enable and at full swing soon after it.
  bench/startup.py now writes the samples (numpy, fixed seeds) as PWL sources from 95 to 140 ns, around enable
  at 110 ns, with the same density as before, and fails if enable falls outside that span. At tt on the
  extracted core the bench took 15.6 minutes with it (``signoff sim``, before the tail fingers were widened),
  where the old bench had not finished in 24. The span has since moved with enable (63 to 108 ns).
- **Co-simulation in one analysis only.** Icarus behind d_cosim can run once in an ngspice process, so a
  .noise analysis before the transient leaves the logic dead ("This VVP simulation has already run").
  The start-up bench is a command that runs the noise deck and the transient deck as two ngspice runs.
- **Measures lost between analyses.** Vectors of one analysis are not visible after the next, so the band,
  function and loop benches carry results across in ``set`` variables.
- **Redirection in let.** ``>`` in a ``let`` line redirects output in ngspice, so the benches compare with
  ``gt`` and ``lt``.
- **Logic missing in a clone whose path had capitals.** ngspice lower-cases the path in d_cosim's sim_args,
  so Icarus found no compiled logic and the bridges saw no ports ("mismatched XSPICE/co-simulator input
  counts"). bench/startup.py copies the compiled logic into the run folder and the deck names it relatively.
- **Bank law in two places.** The function bench carried its own copy of Cu/C0 for the landing code. It now
  reads it from bench/thresholds.spice, written by the same generator as the RTL threshold table.
- **Steady-state benches started from the .ic.** The function, band, quadrature and core benches started the
  ring from an .ic imbalance and measured from 16 or 20 ns. They now start it with the model bench's 50 fC
  kick and measure from 8 ns, in runs of 15 ns (18 ns where code 15 is tuned down, 25 ns for the drain-start
  case). A scratch run at ss_cold, code 15, read 1.8479 to 1.8497 GHz over ten periods from any start between
  4 and 18 ns. At tt the band moved by 0.06% (f0 3.0357 against 3.0376 GHz, f15 1.8506 against 1.8510), tune_up
  read 6.94% against 7.04%, within the ten-period windows' scatter, and the function bench's swing and
  current by 0.2% at most. The band bench at tt took 370 s against about 570 s alone.
- **Start-up bench waiting for the logic.** Reset is now released at 5 ns (one clk_ref edge at 3 ns while it
  is low), so enable comes at 78.6 ns instead of 110.6 ns, and the noise span moved with it. The run pauses
  3 ns after the first decision with ngspice's ``stop when``/``resume``, instead of running to a fixed 368 ns
  past the latest corner's decision. ss_hot read the same figures to four digits (swing 5.631 ns, count error
  0.642) and tt 4.166 ns and 0.065.
- **Start-up bench at a 20 ps largest step.** The start-up rows judge the start-up time and the first count
  against the ring frequency of the same run, so the 0.5% that a 20 ps step takes off the frequency moves none
  of them, while the band and model benches, which judge frequency, keep 10 ps. At tt the run took 9.7 minutes
  against 13.4 and gave swing 4.164 ns, count 14 against 13.99 expected (2.239 GHz); at ss_hot 9.9 minutes
  against 13.3, swing 5.628 ns, count 12 against 11.60 expected. The first step was right at both.
- **Dummy pre-buffer load.** The Q pre-buffer's outputs had only a wire estimate where the I pre-buffer drives
  about 16 fF of divider input. It now drives four lvt gates like the divider's first clock pairs.

Bench run times
---------------

The fresh-clone ``.ci/run`` of commit c292723 took 12.7 minutes (761 s): 654 s of jerboa_iq's rows and 84 s of
its five planted faults, with the vco_core configuration and pytest beside them. Beside the other runs a corner
took 6.3 to 7.2 minutes of start-up bench, 3 to 4 minutes of model bench, 2 to 3 minutes of band, about a minute
of function and of spur, logic 35 s, phase_noise 1.9 minutes and the flow 2.7 minutes. The benches are those of
the runs below but for the first-step case and the both-edge 4-cycle window, so this host ran them more than
twice as fast.

The fresh-clone ``.ci/run`` of commit 96c7748 took 26.6 minutes (1594 s) on this machine's 8 cores: 1422 s of
jerboa_iq's rows, 140 s of its planted faults, and set-up and pytest around them, with the vco_core configuration
beside it. Both configurations run side by side, one thread an ngspice run, with the core extracted. Beside the
other runs a corner took about 17 minutes of start-up bench (its first decision at 328.6 ns at every corner), 6 to
9 minutes of model bench (four ngspice processes), 3.7 to 6.5 minutes of band (7 runs, 11 at tt), 2 to 4 minutes
of function, 1.6 minutes of spur (four processes), 1 minute of ldo_loop and 1.7 of ldo_startup. A quadrature
sample took 34 to 82 s (16 at tt), phase_noise 3.9 minutes, logic 65 s and the flow 4.6 minutes on eight threads.
Runs alone in a work tree: start-up 9.7 minutes at tt, model 3.1 minutes at tt (8.2 CPU-minutes), band 6.2 minutes
at tt, function 72 s, spur 66 s at ss_cold, the flow 5.3 minutes beside two start-up runs.

The next fresh-clone run, of commit 969eeda (the same benches, the datasheet and one refactor of the model
bench), took 32.8 minutes (1969 s, 1777 s of rows): every run was about 20% slower than in the run of 96c7748,
with the start-up bench at 20 to 23 minutes a corner. The run of f760e38 took about 31 minutes, so with that
spread of the machine's speed the 30-minute aim is missed in two of three runs.

The run before these changes (commit f8babc7, no model bench) took 36 minutes: the start-up bench ran to 400
ns at a 10 ps step and took 22 minutes a corner beside the other runs, the steady-state benches ran 25 to 30 ns
from an .ic, and the flow routed on one thread for 11 minutes at the end. The first fresh-clone run with the
model bench (commit eee2f2f) stopped at the flow ("No rule to make target", section Logic flow) after 32
minutes, with the start-up bench at 23 minutes a corner beside the four model benches' 16 processes.
