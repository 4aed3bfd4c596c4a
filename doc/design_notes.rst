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

Open design targets
-------------------

These are design targets of the plan, not rows of the specification, missed in the first cut (schematic,
``signoff run`` at the four corners):

- Rail step at enable is 20 to 29 mV against 20 mV. Its cause has not been analysed yet.
- Regulator rejection at 1 MHz is -32.3 dB at ss_hot against -35 dB. With the plan's pushing of 400 MHz/V, which is
  not measured yet, the spur would be about -26 dBc: inside the -20 dBc limit, outside the -30 dBc stretch row.
- tune_down is 5.08% at ff_cold against the 5% limit, with little margin, because the resistor tails of tune_vi
  make its gain follow the input pair's threshold.
- The function bench estimates the landing code with the design bank law (Cu/C0 = 0.041); at ss_hot the band
  is wider (about 0.05), so it picks code 1 (2.60 GHz) where code 2 or 3 is nearer. The model will give the
  landing code per corner.

Benches
-------

- **Start-up transient stalled at 10 ns** ("timestep too small"). The 10 ps samples of the seeded noise
  sources made breakpoints that coincided with the reference clock's edges. The samples start 3.3 ps late.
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
- **Dummy pre-buffer load.** The Q pre-buffer's outputs had only a wire estimate where the I pre-buffer drives
  about 16 fF of divider input. It now drives four lvt gates like the divider's first clock pairs.

Bench run times
---------------

One thread per ngspice run, tt, schematic, on this machine (``signoff sim``). A whole ``signoff run`` took
7 minutes on 8 cores, 44 CPU-minutes, most of it the start-up bench at four corners and the 16 quadrature
samples.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
   * - function
     - 2 transients of 30 ns
     - 25
   * - band
     - 6 transients of 40 ns and two of 30 ns
     - 145
   * - startup
     - .noise, then 368 ns of the whole IP with the logic
     - 440
   * - quadrature
     - one transient of 40 ns a sample
     - 28 a sample
   * - ldo_loop
     - two .ac sweeps on two copies of the regulator and the 1.8 V domain
     - 3
   * - ldo_startup
     - 30 us and 10.2 ms transients
     - 1.5
