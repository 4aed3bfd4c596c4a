Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan, and a
second time later from the plan and the specification alone. Both worked concrete cases by hand and ran no
simulation. Each finding below has the test or run that covers it, or stands on the pending list
(``signoff/pending``) with its reason.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - An MSB-first search from code 8 that compares counts with the target ends up to a whole step away from
       the nearest code (code 4 at +5.7% where code 6 at -1.5% was nearest).
     - The threshold of trial code t is the target over the square root of f(t-1)/f(t), the geometric midpoint
       between codes t-1 and t, so the search ends on the nearest code. A 16-entry table per window is generated
       by ``scripts/thresholds.py``.
     - ``startup`` bench (first decision against the code-8 threshold). The logic bench cases and
       ``calibrated_centre`` at every corner are pending.
   * - R2
     - high
     - The largest bank step (4.2 to 5.4%) falls at code 0, where ss_hot lands, so the calibrated error could
       exceed 4%.
     - Bank law f proportional to (1 + n Cu/C0) to the power -alpha, with a ring whose frequency goes as 1/C;
       accuracy budgeted at half the largest landing step.
     - ``band`` bench prints f(0), f(8), f(15) and the largest step (codes 0 to 1) at every corner;
       ``calibrated_centre`` is pending.
   * - R3
     - high
     - Enabling the ring through the tail gates needs 1.4 to 5.5 pC from a 100 uA reference, drops nbias for
       tens of ns and steps the LDO load by 5 to 12 mA.
     - Tails and nbias stay on; the run signal releases a shunt switch across each stage's outputs.
     - ``startup`` bench prints ``swing_ns`` with ``rail_step_mv`` and ``nbias_droop_pct`` at enable.
   * - R4
     - high
     - An active-inductor stage alone never reaches 90 degrees, so a passive model has no oscillation solution.
     - The model carries the pair's excess phase as a fitted term.
     - ``model_agreement``, pending with the model.
   * - R5
     - medium
     - At -0.4 V differential one V/I input sits at 0.7 V, where an nfet_01v8 pair's tail leaves saturation at
       ss_cold and the tuning gain compresses.
     - lvt input pair, tails kept saturated with one input at 0.7 V at ss_cold.
     - ``band`` bench at ss_cold (``tune_up``, ``tune_down``).
   * - R6
     - medium
     - Divider clock pairs have almost no Vds when the latch outputs drive data and clock gates at one common
       mode.
     - Clock inputs level-shifted below the data pairs; toggle range 1.2 to 4.5 GHz.
     - ``band`` bench divide ratio at codes 0 and 15 at every corner.
   * - R7
     - medium
     - With no div_clk the count toggle never returns and the search hangs; a CML divider free-runs while the
       ring is stopped.
     - Timeout of 8 reference cycles after each window (count 0), ``cal_fail`` for a count of 0 or above the
       4.5 GHz count, div_clk-side reset released on div_clk's own edges.
     - In the RTL; the logic bench cases (no div_clk, 300 MHz div_clk) and the Icarus reset test are pending.
   * - R8
     - medium
     - An nfet_01v8 bias branch into the 3.3 V domain sees 2.3 V at ff_cold.
     - A g5v0d10v5 cascode on every bias branch that reaches the 3.3 V domain.
     - ``ldo_startup`` prints ``thin_max_v`` at every corner.
   * - R9
     - medium
     - CI time had no step count and reached 105 to 115 minutes on 2 cores.
     - The start-up bench ends after the first decision; each bench records its seconds per run.
     - Seconds per run in the design notes; CI wall time in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - high
     - With the LDO bias cascode's gate taken from vreg, a slow supply ramp from a discharged rail leaves the
       cascode off, the error amplifier without current and the pass gate following vdd3v3, so the regulator
       can stay at 0 V. A 1 us ramp hides this, because the Miller capacitor pulls the pass gate low.
     - The cascode gate is derived from vdd3v3 by a divider that does not depend on vreg.
     - ``ldo_startup`` runs a 10 ms ramp from a discharged rail besides the 1 us ramp and reports the worse
       settling time.
   * - S2
     - high
     - The planned ring has no adequate source of excess phase and negative conductance: Cgd to the neighbours
       at +90 and -90 degrees cancels, and the follower gmb and load conductance are positive, so the ring
       decays.
     - A cross-coupled lvt pair on each stage's outputs, with its own tail, sized for growth but not DC
       latching.
     - ``startup`` bench (growth from seeded noise to full swing); ``function`` at every corner.
   * - S3
     - medium
     - Calibration released 1 us after the supply could finish on a rail still settling at 1.5 V and land
       about 5% high without flagging a failure.
     - The pin table requires rst_n to stay low until 10 us after vdd3v3, vref and ibias are valid. The logic
       cannot wait on its own, because the 4 us limit runs from reset release.
     - The ``startup`` bench starts from the settled operating point, which stands for that wait.
   * - S4
     - medium
     - The function bench at code 8 measures swing far from 2.44 GHz at ss_hot (1.92 GHz) and ff_cold
       (2.87 GHz), so the swing row does not see the operating state.
     - ``function`` runs code 8 and the code on which 2.44 GHz lands at the corner (estimated from the code-8
       frequency with the design bank law) and reports the lower swing.
     - ``function`` at every corner.

Review of the first cut
-----------------------

The first cut was run at its corners and at the crossings with short scratch decks, and the findings below
came out of those runs. Each has a fix and the run or test that shows it. Figures are from the schematic
unless the row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - T1
     - high
     - The followers' isolated p-wells put 70 to 100 fF of junction on each ring node, which takes f(0) at
       ss_hot to 2.34 to 2.44 GHz; the drawn wiring then put about 160 fF more on each node.
     - Deep n-wells on vreg. The layout script writes the junction that the extraction lacks into
       ``layout/vco_core_wells.spice``, beside the core in the analog top and the core bench. Re-centred with
       smaller followers and shunts, 3.0 mA tails and 4.3 um bank units.
     - ``band`` on the extracted core: ``f0_ghz`` at ss_hot at least 2.50, ``f15_ghz`` at ff_cold at most
       2.38. Design notes compare Magic's ring-node capacitance with the junction's.
   * - T2
     - high
     - The tune common mode moved the ring by 73% of the differential gain, a 1.9% centre error for 0.1 V.
     - The converter folds one drain current onto the other, takes its zero-tune current from a filtered tap
       of vreg, and holds its gates at vreg/2 while tune_hold is asserted.
     - ``band`` prints ``tune_cm_ratio`` (design target 0.1) and ``down_pct`` (design target 6%).
   * - T3
     - medium
     - Off bank drains had no DC path: drains started at 0.9 V ran code 0 2.4% faster.
     - Each bit's drain has a res_high_po to the inverted bit, scaled per bit for a 3.3 ns settling.
     - ``band`` prints ``drain_start_shift_pct`` (design target 0.1%).
   * - T4
     - medium
     - The shunt switches' middle node and well floated at 0.9 to 1.0 V while the ring ran.
     - A 20 kOhm res_high_po to vss, overridden by the switched-on devices.
     - ``startup`` (``stopped_mvpp`` with the ring held, swing after enable).
   * - T5
     - high
     - The divider free-ran at up to 620 MHz of div_clk while the ring was stopped.
     - div16 has a run port; park devices hold stage 1 while run is low, with no tail switched.
     - ``startup`` prints ``stopped_div_edges`` (0 at every corner).
   * - T6
     - medium
     - ldo_startup loaded the regulator with a stand-in of mirrors and an estimated capacitance.
     - Both ramps load it with the 1.8 V domain under reset.
     - ``ldo_startup`` at every corner.
   * - T7
     - medium
     - The regulator's gain fell slowly through crossover, and a 2 mA load step rang at 300 MHz; the rail
       moved 20 to 29 mV at enable.
     - No change to the loop shape. The rail's average does not move at enable (0.02 mV at tt); the excursion
       of about 22 mV is a transient while the ring's swing grows, not analysed further.
     - ``ldo_loop`` prints ``gain_margin_db`` (design target 10 dB); ``startup`` prints ``rail_shift_mv`` and
       ``rail_ripple_mvpp`` beside ``rail_step_mv``.
   * - T8
     - medium
     - Regulator rejection of -32.3 dB at ss_hot with 325 MHz/V of pushing puts the spur estimate near
       -28.5 dBc, outside the stretch row.
     - Miller capacitor from 1.8 to 1.25 pF, limited by the start-up peak.
     - ``ldo_loop`` prints ``psr_1mhz_db`` (design target -36 dB); the spur bench is pending.
   * - T9
     - medium
     - 5% rms noise near the crossings made extra periods, and the quadrature error read 16 degrees off.
     - Periods are counted with hysteresis of a quarter of the amplitude.
     - ``tests/test_quadrature.py``, noisy 87 degree case.
   * - T10
     - medium
     - ``.ci/run`` installed into the system Python, which a distribution's python3 refuses.
     - A virtual environment in ``build/venv``, made by the Makefile; ``.ci/run`` installs python3-venv where
       it is missing.
     - ``.ci/run`` in a fresh clone with an empty HOME.
   * - T11
     - high
     - Frequency modulation by the reference diode's noise through the tails gave about -81 dBc/Hz at 1 MHz,
       against the ring's own -86.8.
     - The ring's tail bias is filtered in the bias block (100 kOhm, 60 pF), bypassed while the ring is
       stopped.
     - ``.noise`` and two short transients at tt, figures in the design notes; the phase_noise bench is pending.
   * - X1
     - high
     - At ff, 3.0 V, 85 C, low passives the divider divided by 2 to 6 at code 15.
     - Pre-buffer gain of about 2 and 1.8 kOhm stage-1 latch loads.
     - ``band`` counts the ring's periods within the last whole period of div_clk at codes 0, 8 and 15 (16
       at every corner and crossing); ``make crossings``.
   * - X2
     - high
     - From the band bench's kick the ring fell into a slow relaxation, all four nodes swinging together
       between 0.4 and 1.55 V with the pairs and tail in triode: on the schematic at ss, 3.0 V, -40 C, low
       passives and at ss, 3.6 V, 85 C, high passives, and on the extracted core with 3.4 mA tails at ss_hot
       after 25 ns of the ring mode.
     - Fixed. The relaxation is the two stages' common modes swinging in anti-phase at about 0.8 GHz, where
       the tail nodes' capacitance leaves the pairs little common-mode rejection. A 1 pF MIM from each
       cross-pair tail to vss makes the cross pair a diode-connected load for the common mode at high
       frequency, while the differential mode sees that node as a virtual ground. The ring mode now holds
       from the kick at every corner in the core bench and the analog top.
     - ``core`` in ``signoff/vco_core.toml`` at every corner (span 45.9 to 52.0%); ``band`` at every corner
       and crossing (finishes, one period found at every code).
   * - X3
     - medium
     - At one crossing tune_down fell under 5%, and at another the swing was within 2% of 800 mV.
     - The converter's degeneration went from 3.0 to 1.6 kOhm, so its output diode turns off before -0.4 V
       at every corner, and the output buffers' loads went to 0.55 kOhm. On the drawn core the least
       tune_down over the crossings is 5.04% and the least swing 843 mVpp.
     - ``make crossings`` (``function``, ``band``), figures in the design notes.

Review of the plan after the first cut
--------------------------------------

A second review of the revised plan worked cases by hand from the specification and the plan. Its five
findings, in our words:

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - V1
     - high
     - Magic extracts a p-well over deep n-well as 0.12 fF/um^2 of area only, about a third of the kit's
       junction. With the schematic's estimate dropped at layout, the extracted core would look 7% faster than
       the junction-loaded ring runs.
     - ``layout/vco_core.py`` writes ``layout/vco_core_wells.spice`` from each drawn well's area and
       perimeter: the kit's junction less the part that Magic extracts, beside ``vco_core`` in the analog top
       and in the core bench.
     - ``band`` at every corner on the extracted core (``f0_ghz`` at ss_hot, ``f15_ghz`` at ff_cold);
       ``calibrated_centre`` is pending with the model bench.
   * - V2
     - high
     - A cal_fail rule on the last count alone flags every right search that ends on code 0, since the last
       trial there is code 1, whose count is always under the target.
     - cal_fail judges the frequency implied at the final code, with the code-1 count scaled by the step at
       code 0.
     - ``logic`` bench (``target_in_band`` above code 0 and between codes 0 and 1, ``band_cannot_reach``); see L1.
   * - V3
     - high
     - Half of a 4.6% step, one count of the single-edge 32-cycle window and the model's 1% add up to 4.1%,
       over the 4% limit.
     - Both div_clk edges are counted in the 32-cycle window (0.41% a count, 9-bit count); the model is
       designed for 0.5%.
     - ``logic`` bench (``nearest_code_within_one_count``); see L5. ``calibrated_centre`` is pending with the
       model bench. The largest step at the landing codes is printed by ``band`` (``largest_step_pct``).
   * - V4
     - medium
     - A phase-noise bench with one run a phase at fine steps overruns the CI time.
     - All injections in one settled run against one reference run with the same zero-charge source, the
       ngspice runs in parallel, the step fixed by a pilot run.
     - Pending with the phase_noise bench.
   * - V5
     - medium
     - Trimming the two settle cycles opens the first window before the div_clk domain leaves reset at
       ss_hot, and the first count comes out short.
     - The two settle cycles stay.
     - ``startup`` at every corner (``count_error``).

Review of the calibration logic
-------------------------------

The first-cut RTL was swept in cocotb against a behavioural ring on the bank law of its own table, with the
expectations of that RTL (rising edges only, target 122 counts). Each failing case below is what the logic
bench showed on it, and L6 on the repaired RTL.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - high
     - A band with f(0) 6% under 2.44 GHz ended on code 0 and one with f(15) 6% over it on code 15, both with
       cal_fail low. So did a ring at 0.8 GHz at every code (count 40 at every step) and a search that took a
       partial count of 37 after a stall.
     - cal_fail for any count under half the target, and for a last count outside the bounds that carry it to
       the final code within the 4% allowance (by the step ratio when the last trial bit was dropped, so a
       right search ending on code 0 passes). The 4-cycle window's bounds are two counts wider. The bounds are
       generated with the thresholds from the same bank law.
     - ``logic`` bench: ``band_cannot_reach`` (too slow, too fast, an eighth of the target, twice the band,
       div_clk at 50 and 300 MHz, both windows), and ``target_in_band`` with cal_fail low on every right result.
   * - L2
     - medium
     - In the 4-cycle window the threshold of trial code 8 (14.975 counts) was stored as 15.0 in 1/16 and
       compared strictly, so an exact count of 15 dropped the bit. At trial codes 8 to 10 the decision flipped
       more than half a count above the threshold.
     - The table holds the least count that keeps each trial bit, one above the whole part of the unrounded
       threshold, and the compare is ``>=``. Each decision then flips at the half count nearest the threshold,
       which is within half a count, the least that an integer count allows.
     - ``decision_at_every_trial_code``: 16 decision paths a window with exact counts, so every trial code
       sees its least keeping count and one less.
   * - L3
     - medium
     - div_clk stopped 10 cycles into the first window and restarted in the second step's wait. The second
       step then took the first window's partial count (38) although its own window held no edge. A stall
       across the end of the second window and into the third gave the third step 183 counts for a window of
       52 rising edges. cal_fail was set by the step that timed out, but the counts and decisions were wrong.
     - The divider side records the step at each window opening, and the reference side takes a count only
       when the recorded step is its own. The window synchronisers leave reset as if a window were open, so a
       count starts only at an opening seen in the divider domain.
     - ``div_clk_stall`` (late count, partial window, stall across two windows): every count is its own
       window's edges within one, or 0, and cal_fail is set.
   * - L4
     - medium
     - win_short toggling during a 32-cycle search: a window ran until the 6-bit cycle counter wrapped, gave 245
       counts at code 8 judged against the short table, and the search ended on code 8 (6 or 7 was right) with
       cal_fail set after 2.5 us.
     - win_short is sampled into a flop in the first cycle after reset release and read only there.
     - ``win_short_moves_during_search``, both windows.
   * - L5
     - high
     - With rising edges only, a count of the 32-cycle window is 0.82%. A target 0.6% from the midpoint of
       codes 0 and 1, on code 1's side, ended on code 0 in 2 of 12 seeded searches.
     - Both div_clk edges are counted in the 32-cycle window, each edge through its own window synchroniser so
       the two counts are offset by half a period (9-bit count, target 244.0, 0.41% a count).
     - ``nearest_code_within_one_count``; counts within one of 2 f/16 x 800 ns at every step of
       ``target_in_band`` and ``target_sweep``; planted fault ``logic_fall_chain_on_rising_edge``.
   * - L6
     - high
     - 4-cycle window on rising edges: at ss_cold's code 8 (14.31 counts, threshold 14.925) the first step
       kept bit 3 at 10 of 32 divider phases.
     - Both edges counted (target 30.5).
     - ``first_step_phases``; ``startup_direction`` without allowance; fault
       ``logic_short_window_rising_doubled``.
