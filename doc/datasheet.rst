jerboa-iq datasheet
===================

jerboa-iq is a 2.44 GHz quadrature VCO for the zero-IF receiver of a 2.4 GHz radio on SKY130. A two-stage
differential ring with active-inductor loads gives I and Q directly, with no divide-by-two. A 4-bit MIM bank
sets the coarse band, and the calibration logic jerboa_cal picks the bank code at start-up by counting the ring,
divided by 16, against a 40 MHz reference with tune held at zero. The synthesizer loop then steers the ring
through the differential tune input. The ring, its buffers and the divider run from a 1.8 V rail that an on-chip
LDO makes from the 3.3 V input, so the noisy 3.3 V supply reaches the ring only through the regulator's
rejection.

::

    vdd3v3 ──► LDO ──► vreg 1.8 V ──────────────────────────────────────────────┐
    vref ─────┘                                                                  │
    ibias ──► bias ── nbias (always on) ──► tails of ring, buffers, divider       │
    tune_p/n ──► hold switch ──► V/I converter ── vctrl ──► triode pfets         │
                                                               │                 │
                ┌─────────── vco_core ─────────────────────────▼──────┐          │
                │ stage i ──I──► stage q ──Q──┐  loads: lvt follower + Rg ∥ pfet│
                │    ▲                        │  cross-coupled lvt pair         │
                │    └────────── crossed ◄────┘  bank: 4-bit MIM, nfet switches │
                │                               shunt switches stop the ring   │
                └───┬───────────────┬─────────────┬──────────────┬────────────┘
                    │I              │Q            │I             │Q
                 CML buffer     CML buffer    pre-buffer     dummy pre-buffer
                    │               │             │
              outi_p/n          outq_p/n      CML ÷16 ──► CML-to-CMOS ──► div_clk
                                                                         │
    clk_ref, rst_n, win_short ──► jerboa_cal (SystemVerilog) ◄───────────┘
                  osc_en, code[3:0], tune_hold, cal_done, cal_fail, count[8:0]

The core (vco_core: both ring stages, the tuning devices, the shunt switches and the bank) is drawn in layout, and
the benches simulate its extracted netlist. The results table says which netlist each row's run used. The LDO, bias, tuning converter, code drivers, buffers, divider
and CML-to-CMOS converter are simulated as schematics with estimated wire loads. jerboa_cal is SystemVerilog,
simulated in Icarus and taken through the OpenROAD flow on sky130hd.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 26 10 28 36

   * - Pin
     - Direction
     - Level
     - Notes
   * - vdd3v3, vss
     - supply
     - 3.0 to 3.6 V
     - the only supply of the analog blocks
   * - vdig
     - supply
     - 1.6 to 1.95 V
     - logic rail
   * - vref
     - input
     - 1.2 V
     - reference, through 1 kOhm
   * - ibias
     - input
     - 100 uA
     - current into the reference diode
   * - tune_p, tune_n
     - input
     - 0.9 V common mode, ±0.4 V differential
     - positive differential raises the frequency
   * - outi_p, outi_n, outq_p, outq_n
     - output
     - CML from vreg
     - each loaded by two nfet_01v8 gates, W = 10 um, L = 0.15 um
   * - clk_ref
     - input
     - vdig CMOS
     - 40 MHz
   * - rst_n
     - input
     - vdig CMOS
     - must stay low until 10 us after vdd3v3, vref and ibias are valid
   * - win_short
     - input
     - vdig CMOS
     - sampled at reset release; 1 selects the 4-cycle window
   * - cal_done, cal_fail, count[8:0]
     - output
     - vdig CMOS
     - count is the last window's result, both div_clk edges counted

The reset rule is there because the regulator may take up to 10 us to settle, and a search run on a rail that
is still low would land high without any sign of failure.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Note
   * - vdd3v3
     - 3.0 to 3.6 V
     - the specification's supply range
   * - vdig
     - 1.6 to 1.95 V
     - the voltages of the sky130hd Liberty corners at which the logic is timed
   * - Temperature
     - -40 to 85 °C
     - the specification's range
   * - clk_ref
     - 40 MHz
     - the reference of every count
   * - Tune
     - ±0.4 V differential about 0.9 V
     - driven through 1 kOhm on each pin

Every result is simulated at four corners. The benches drive tune and vref through their source resistors and
load the outputs with the mixer's switch gates.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd3v3
     - Temperature
     - Passives
     - vdig
   * - tt
     - tt
     - 3.3 V
     - 27 °C
     - typical
     - 1.8 V
   * - ss_hot
     - ss
     - 3.0 V
     - 85 °C
     - res and cap high
     - 1.6 V
   * - ss_cold
     - ss
     - 3.0 V
     - -40 °C
     - res and cap high
     - 1.6 V
   * - ff_cold
     - ff
     - 3.6 V
     - -40 °C
     - res and cap low
     - 1.95 V

ss_hot gives the slowest band, ff_cold the fastest, and ss_cold the least headroom in the ring stacks. The
drawn core alone is also run at these four process, temperature and passive corners with vreg at 1.8 V. The
other corners that the ranges allow (the crossings) were run outside sign-off and are recorded in the design
notes, section Crossings and mismatch. They are not part of this datasheet.

Calibration
-----------

When rst_n is released, it passes through a two-flop synchroniser on clk_ref. jerboa_cal then asserts osc_en
and tune_hold, sets code 8 and waits two reference cycles while the ring starts and the div_clk side leaves
reset. Four search steps follow, MSB first:

- Both edges of div_clk are counted over a window of 32 reference cycles (target 244.0), or of 4 cycles when
  win_short was high at reset release (target 30.5).
- The count returns to the reference domain through a toggle handshake. A count that has not returned within
  8 reference cycles of the window's end is taken as 0.
- The trial bit, which adds capacitance, is kept while the count reaches the trial code's threshold, the
  geometric midpoint between that code and the one above it, so the search ends on the nearest code.

After the fourth decision the code is final, tune_hold is released and cal_done rises. cal_fail is raised with
cal_done by a count of 0, by a count above the 4.5 GHz count or under half the target, and by a final code whose
frequency, carried from the last count by the bank step, is more than 4% off the target (two counts more with
the 4-cycle window).

By design the sequence takes 2 + 2 + 4 × (32 + 4) + 1 = 149 reference cycles (3.7 us) with the 32-cycle
window, give or take a cycle on when each count returns. The same count gives about 37 cycles (0.9 us) with the
4-cycle window, which no bench of the run measures to the end. The 32-cycle window is the one that calibrates.
The 4-cycle window resolves 3.3% (80 MHz) a count, about a bank step, so it serves start-up and test, and the
start-up rows judge its first count.

The count at code 8 takes one of two values with the phase of the divided ring against clk_ref when the window
opens, and that phase is random from one start-up to the next. With code 8 between 2.32 and 2.40 GHz, around
its threshold of 2.388 GHz, the first step of the 4-cycle window depends on that phase. Outside that span it is
right at every phase. The logic bench runs the 4-cycle window at 32 phases across a div_clk period against
each corner's code-8 frequency from a model-bench run of the schematic with the extracted core (2.250 GHz at tt,
1.863 at ss_hot, 2.289 at ss_cold and 2.780 at ff_cold), and in the |run| every first step was right. ss_cold
is the closest, 1.3% below the span. At ff, 85 C, low passives (2.33 GHz) and at sf, 3.3 V, 27 C (2.35 GHz),
code 8 lies inside that span, and there the first step of the 4-cycle window goes the wrong way at some phases,
4 and 12 of 32, and the search ends on code 8, 4.5% and 3.6% below 2.44 GHz. The 32-cycle window is not
affected: it ended on code 7 at every phase there. These figures come from runs outside sign-off on commit
c1f91c3 (the model bench on the schematic with the extracted core, and the logic case, RTL against the
behavioural ring, at those frequencies), recorded in the design notes, section Crossings and mismatch.

The model bench runs jerboa_cal in cocotb against the model fitted to the transistor runs of each corner, with
the 32-cycle window. The table gives, at each corner, the time from reset release to the final code, that code,
and the zero-tune frequency of that code in a transistor run, all from the model bench of the |run|.

.. include:: datasheet_figures.rst

Results
-------

The table is generated by ``scripts/datasheet.py`` from report.json, values.csv and table.md of the sign-off
output of both configurations, and holds every row of the specification. The worst figure is the highest
value of a row with an upper limit, or the lowest of a row with a lower limit, over the corners (and mismatch
samples) at which the row was run. Its source is one of these:

- **schematic with the extracted core**: transistors, every block as its schematic except vco_core, which is
  extracted from its layout (capacitance only).
- **model of transistor runs**: the Python model, fed by transistor runs of the same corner in the same bench.
  The supply spur combines the regulator's rejection and the ring's pushing. The phase noise is an estimate,
  because ngspice has no periodic noise analysis and its devices are silent in transient, so it combines an
  impulse sensitivity function found by charge injection with device noise from ``.noise``.
- **RTL** and **ORFS on sky130hd**: jerboa_cal in Icarus and cocotb, and its OpenROAD flow. These rows belong to
  no analog corner. The flow times its own slow and fast Liberty corners of vdig.

Stretch rows gate nothing and are printed with met or missed. The stretch goals missed in this run are
|stretch_missed|. Rows with no figure in the run are printed as not measured, and in this run they are
|not_measured|. The verdict of the run is |verdict_jerboa_iq| for jerboa_iq and |verdict_vco_core| for vco_core.

.. include:: datasheet_rows.rst

The supply spur is computed with the ring at code 8 at every corner, not at the code that calibration lands
on. At ss_hot, which lands on code 1, the ring's pushing by vreg, and so the spur, is larger than at code 8. A
copy of the spur bench with the code set to 1 gave 873 MHz/V against 481 at code 8 and a spur of -22.6 dBc
there (work tree of commit a0ca62e, schematic with the extracted core). Budget the ripple on the 3.3 V input
from that figure.

The start-up rows come from one start-up a corner, with seeded ring noise. The error of the first count
depends on the phase of the divided ring against clk_ref when the window opens, which changes from one
start-up to the next, so another start-up can give a larger error than the table's, within one count.

Curves
------

The script draws the three curves below from the run's bench logs. It runs no simulation of its own.

.. figure:: datasheet_frequency.png

   Zero-tune frequency against bank code at the four corners, from the model bench of the |run|. The points are
   transistor runs of |netlist_model|, and the lines are the model fitted to them at each corner. The grey
   band is 2.44 GHz ± 4%.

.. figure:: datasheet_tune.png

   Frequency against differential tune at tt, from the |run|. The lines are the model fitted by the model bench.
   The points are transistor runs of |netlist_model| at code 8 (model bench) and of |netlist_band| at codes 0
   and 15 (band bench).

The model's tune law is linear and is fitted at code 8 alone, so it does not follow the bend of the transistor
points at the ends of the range.

.. figure:: datasheet_phase_noise.png

   Phase-noise estimate at tt against offset, with its ring, bias and control terms and the limit at 1 MHz,
   rebuilt with the model's phase-noise functions from the figures of the phase-noise bench of the |run|
   (|netlist_phase_noise|). It is a model estimate, not a simulation of the noise.

The estimate is judged at 1 MHz, and the script checks that the rebuilt curve gives the bench's figure there
within 0.05 dB. The ring term is white above its 1/f\ :sup:`3` corner. The bias and control terms hold the noise
density that ``.noise`` gives at 1 MHz at every offset, so the flicker noise of the bias path is missing below
1 MHz and the curve reads low there.

Layout
------

.. figure:: vco_core_layout.png

   vco_core as drawn by ``layout/vco_core.py`` with klayout.db, both stages with stage q mirrored, the tuning
   devices, the shunt switches and the bank. The picture is of the layout itself and was committed with the
   layout script. It was not redrawn for this datasheet.

The vco_core configuration runs DRC and LVS on the drawn core and extracts its wiring capacitance. Its benches
place beside the core the part of the well junctions that the extraction does not hold, as written by the same
script. That configuration's verdict and its row are given under Results.
