# jerboa-iq

jerboa-iq is a 2.44 GHz quadrature VCO for the zero-IF receiver of a 2.4 GHz radio on SKY130. A two-stage
differential ring with active-inductor loads gives I and Q directly, with no divide-by-two. A 4-bit MIM bank sets
the coarse band, and at start-up the calibration logic counts the ring, divided by 16, against a 40 MHz reference
and binary-searches the bank with tune held at zero. The synthesizer loop then takes over through the
differential tune input. The ring runs from a 1.8 V rail made by an on-chip LDO from the noisy 3.3 V input.

```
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
```

Each stage is an lvt differential pair whose loads are lvt source followers with a res_high_po gate resistor.
The follower looks inductive, and a triode pfet across the gate resistor, driven from the V/I converter, tunes
that inductance. A cross-coupled lvt pair on each stage's outputs supplies the negative conductance that the
followers' loss would otherwise leave the ring short of. A 1 pF MIM from that pair's tail to vss damps the
common mode, because at high frequency it makes the cross pair a diode-connected load for it. The ring is
stopped by shunt switches across each stage's outputs while every tail stays biased, so enabling it charges no
tail gate and steps no load current.
While the ring is stopped the divider is held static, and a switch bypasses the low-pass that keeps the bias
reference's noise off the ring's tails, so the filter has settled long before reset release. The tuning
converter answers the tune difference only, and while tune_hold is asserted its inputs sit at an internal
common mode, so neither a differential nor a common-mode error on the pins reaches the ring during
calibration. Every bank switch's drain is held at a DC level through the inverted bit.

The core (`vco_core`: both stages, tuning devices, shunt switches and bank) is drawn by `layout/vco_core.py`
with `klayout.db`. Each stage sits in one deep n-well on vreg, split into its follower and shunt wells; stage
q is stage i mirrored. The script also writes `layout/vco_core_wells.spice`, the part of the wells' junction
capacitance that Magic's extraction does not hold, which the analog top places beside the drawn core.

![vco_core as drawn](doc/vco_core_layout.png)

## Results

From `.ci/run` in a fresh clone of this work on this machine (the `signoff run` of `signoff/jerboa_iq.toml`
and of `signoff/vco_core.toml`), with `vco_core` extracted from its layout and every other block as its
schematic. The worst corner of tt, ss_hot, ss_cold and ff_cold is given, except where a row holds at tt alone.

| Row | Limit | Result | Corner | From | Run |
|---|---|---|---|---|---|
| function_typical: I/Q swing at the mixer gates | ≥ 800 mVpp | 1110 mVpp | tt | extracted core | function |
| function: the same at every corner, code 8 and landing code | ≥ 800 mVpp | 977 mVpp | ff_cold, code 13 | extracted core | function |
| supply_current | ≤ 16 mA | 14.5 mA | tt | extracted core | function |
| startup_time: full swing after enable | ≤ 20 ns | 5.6 ns | ss_hot | extracted core | startup |
| startup_count: first count against the simulated frequency | ≤ 1 | 0.68 | ss_cold | extracted core | startup |
| startup_direction: first step toward 2.44 GHz | 1 | 1 | every corner | extracted core | startup |
| tune_up at codes 0 and 15, +0.4 V | ≥ 5% | 7.04% | tt | extracted core | band |
| tune_down at codes 0 and 15, -0.4 V | ≥ 5% | 6.53% | ff_cold | extracted core | band |
| bank_span, code 0 to 15 | ≥ 40% | 45.9% | ff_cold | extracted core | band |
| headroom: least Vds - Vdsat of pair, followers and tail | ≥ 0 mV | 46 mV | ss_hot | extracted core | band |
| quadrature_error, 16 mismatch samples | ≤ 3° | 0.51° | tt | extracted core | quadrature |
| ldo_stability, ring running and stopped | ≥ 45° | 93.5° | ff_cold | extracted core | ldo_loop |
| ldo_startup: settling after a 1 us and a 10 ms ramp | ≤ 10 us | 0.90 us | ss_cold | schematic | ldo_startup |
| ldo_overshoot | ≤ 1.98 V | 1.941 V | ff_cold | schematic | ldo_startup |
| supply_spur: 10 mV at 1 MHz on vdd3v3 | ≤ -20 dBc | -26.8 dBc | ss_cold | model of extracted-core runs | spur |
| phase_noise at 1 MHz offset | ≤ -84 dBc/Hz | -88.7 dBc/Hz | tt | model estimate from extracted-core runs | phase_noise |
| logic_bench: failed cocotb checks | 0 | 0 of 52 | one run | RTL | logic |
| logic_reset: unknown outputs after reset | 0 | 0 | one run | RTL | logic |
| flow_violations: routing, antenna and DRC | 0 | 0 | one run | ORFS on sky130hd | flow |
| flow_setup_slack, 5% derate | ≥ 0 ns | +0.280 ns | ss, 100 C, 1.60 V | ORFS on sky130hd | flow |
| flow_hold_slack, 5% derate | ≥ 0 ns | +0.064 ns | ff, -40 C, 1.95 V | ORFS on sky130hd | flow |
| bank_span of the drawn core alone (`signoff/vco_core.toml`) | ≥ 40% | 45.9% | ff_cold | extracted core | core |

The model rows (calibration_time, calibrated_centre, model_agreement) have no bench in this tree yet and stand
in `signoff/pending`. The stretch rows are missed: the spur is -27.8 dBc at ss_hot and -26.8 dBc at ss_cold
against -30, and the phase noise -88.7 against -90 dBc/Hz.

Other figures of the same run: f(0) is 2.57 GHz at ss_hot and f(15) 2.31 GHz at ff_cold, so every corner
reaches 2.44 GHz with the 2% margins of the frequency plan. The divider divides by exactly 16 at codes 0, 8 and
15, and div_clk makes no edge while the ring is stopped, at every corner. The largest bank step (code 0 to 1) is
3.5% at tt. Regulator rejection at 1 MHz is -35.4 dB at ss_hot and -38.7 dB at tt, and the gain margin at
least 21.3 dB. The tune common mode moves the ring by 0.044 of the differential step at tt. The crossings of
supply, temperature and passives and a 100-sample mismatch run are recorded in the design notes, section Crossings and mismatch.

The drawn core passes KLayout and Magic DRC, LVS and extraction. Its area is 27,518 um² with 2,574 fF of
wiring capacitance and 478 MOS devices once extracted, and an earlier extraction of the same floorplan put
about 164 fF on each ring node at tt.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vdd3v3, vss | supply | 3.0 to 3.6 V | the only supply of the analog blocks |
| vdig | supply | 1.6 to 1.95 V | logic rail |
| vref | input | 1.2 V | reference, through 1 kOhm |
| ibias | input | 100 uA | current into the reference diode |
| tune_p, tune_n | input | 0.9 V common mode, ±0.4 V differential | positive differential raises the frequency |
| outi_p, outi_n, outq_p, outq_n | output | CML from vreg | each loaded by two nfet_01v8 gates, W = 10 um, L = 0.15 um |
| clk_ref | input | vdig CMOS | 40 MHz |
| rst_n | input | vdig CMOS | must stay low until 10 us after vdd3v3, vref and ibias are valid |
| win_short | input | vdig CMOS | sampled at reset release; 1 selects the 4-cycle window |
| cal_done, cal_fail, count[8:0] | output | vdig CMOS | count is the last window's result; the 32-cycle window counts both div_clk edges |

The reset rule exists because the regulator may take up to 10 us to settle, and a search run on a rail still
at 1.5 V would land about 5% high without any sign of failure. The logic cannot wait on its own, since the
4 us calibration time runs from reset release.

## Calibration

After rst_n is released, jerboa_cal enables the ring, holds tune at zero, sets code 8 and waits two reference
cycles. Each of four steps, MSB first, counts div_clk over 32 reference cycles on both edges (target 244.0)
or over 4 cycles on rising edges with win_short (target 15.25). The trial bit, which adds capacitance, is kept
while the count reaches the least whole count above the trial code's threshold. That threshold is the target
over the square root of f(t-1)/f(t), so the search ends on the nearest code. Each count is tied to its own
window, and a step whose count does not return within 8 reference cycles takes count 0. cal_fail is set by a
count of 0, above the 4.5 GHz count or under half the target, and by a final code whose frequency, carried
from the last count by the bank step, is more than 4% off the target (two counts more with win_short).
`scripts/thresholds.py` writes these tables from the bank law that the model fits over the four corners.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit a block, and the tops `jerboa_iq_rail`, `jerboa_iq_analog`, `jerboa_iq` |
| `rtl/` | `jerboa_cal` and its d_cosim shell |
| `flow/` | the ORFS configuration and constraints of `jerboa_cal` on sky130hd |
| `bench/` | ngspice benches, the start-up, spur, phase-noise, logic and flow commands, and the quadrature measurement's post script |
| `jerboa_iq/` | Python: the model's supply and phase-noise sections, the ISF and device-noise measurements, the I/Q phase measurement, and the cocotb run of jerboa_cal |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossings, run by `make crossings` outside CI |
| `layout/` | the klayout.db script that draws `vco_core`, and the well junctions it generates |
| `doc/` | design review, design notes and a picture of the drawn core |
| `tests/` | pytest suite; `tests/cases/` holds the synthetic waveforms and their generator, `tests/faults/` the planted faults |

## Commands

The sign-off command `signoff` is required and is not part of this project. It judges every row of the
specification; only a run whose last line is SIGNOFF PASS is signed off. ngspice 45 with d_cosim, Icarus
Verilog 13, the SKY130 kit under `$PDK_ROOT`, and OpenROAD, Yosys and KLayout with the ORFS flow under
`$FLOW_HOME` are required too. The logic bench's cocotb comes from `requirements.txt`.

```
make          # build the logic for co-simulation, then run function and startup at tt and print their figures
make test     # pytest suite, then signoff run on every configuration in signoff/
make layout   # draw vco_core into build/layout/vco_core.gds and rewrite layout/vco_core_wells.spice
```

Both commands make a virtual environment in `build/venv` with the packages of `requirements.txt`, and
`make test` draws the core first; `.ci/run` installs make, patch and python3-venv where they are missing and runs
`make test`. The two configurations run side by side. The last `.ci/run` in a fresh clone took 36 minutes on this machine's
8 cores, over its 30-minute aim, most of it the start-up bench (14 minutes a corner with the core extracted).
