jerboa-iq band: codes 0, 8 and 15 with tune at -0.4, 0 and +0.4 V, divide ratio, stack headroom, tune common mode
.include $ROOT/bench/analog_fixture.spice
.include $ROOT/bench/headroom_replicas.spice
.param code = 0
.param tune = 0

.control
set num_threads=1
set freq_list = ( )
set ratio_list = ( )
set margin_list = ( )

* CODES 0 AND 15
* Order of freq_list: code 0 at tune 0, +0.4, -0.4, then code 15 likewise, then code 8, then the typical
* corner's code 1, code 0 from drains at 0 V, and the common-mode and differential steps.
foreach code_value 0 15
  foreach tune_value 0 0.4 -0.4
    alterparam code = $code_value
    alterparam tune = $tune_value
    reset
    save v(outi_p) v(outi_n) v(div_clk)
    save @m.xrep_pair_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep_pair_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xrep_pair_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep_pair_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xrep_follow_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep_follow_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xrep_follow_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep_follow_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xrep_tail.msky130_fd_pr__nfet_01v8[vds] @m.xrep_tail.msky130_fd_pr__nfet_01v8[vdsat]
    tran 2p 25n 0 10p
    let outi = v(outi_p) - v(outi_n)
    meas tran rise_a when outi=0 td=16n rise=1
    meas tran rise_b when outi=0 td=16n rise=11
    let ring_period = (rise_b - rise_a) / 10
    let freq = 1 / ring_period
    set freq_list = ( $freq_list $&freq )

    * Divide ratio over one output period of the divider chain, at zero tune
    if abs($tune_value) lt 0.01
      meas tran div_a when v(div_clk)=0.9 td=2n rise=1
      meas tran div_b when v(div_clk)=0.9 td=2n rise=2
      let ratio = (div_b - div_a) / ring_period
      set ratio_list = ( $ratio_list $&ratio )
    end

    * Least Vds - Vdsat over the last 9 ns of the pair, followers and tail of stage i
    let excess_pair_p = @m.xrep_pair_p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep_pair_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let excess_pair_n = @m.xrep_pair_n.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep_pair_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let excess_follow_p = @m.xrep_follow_p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep_follow_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let excess_follow_n = @m.xrep_follow_n.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep_follow_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let excess_tail = @m.xrep_tail.msky130_fd_pr__nfet_01v8[vds] - @m.xrep_tail.msky130_fd_pr__nfet_01v8[vdsat]
    meas tran least_pair_p min excess_pair_p from=16n to=25n
    meas tran least_pair_n min excess_pair_n from=16n to=25n
    meas tran least_follow_p min excess_follow_p from=16n to=25n
    meas tran least_follow_n min excess_follow_n from=16n to=25n
    meas tran least_tail min excess_tail from=16n to=25n
    let margin = min(min(min(least_pair_p, least_pair_n), min(least_follow_p, least_follow_n)), least_tail)
    set margin_list = ( $margin_list $&margin )
  end
end

* CODE 8
alterparam code = 8
alterparam tune = 0
reset
save v(outi_p) v(outi_n) v(div_clk) v(vdd3v3)
tran 2p 25n 0 10p
let outi = v(outi_p) - v(outi_n)
meas tran rise_a when outi=0 td=16n rise=1
meas tran rise_b when outi=0 td=16n rise=11
let freq = 10 / (rise_b - rise_a)
set freq_list = ( $freq_list $&freq )
meas tran div_a when v(div_clk)=0.9 td=2n rise=1
meas tran div_b when v(div_clk)=0.9 td=2n rise=2
let ratio = (div_b - div_a) * freq
set ratio_list = ( $ratio_list $&ratio )
meas tran supply find v(vdd3v3) at=1n
set typical = 0
if abs(supply - 3.3) lt 0.01
  set typical = 1
end

* TYPICAL CORNER ONLY
* Code 1, the drains started low and the tune common mode run at the typical corner alone, to keep CI time.
if $typical eq 1
  * The bank's largest step is between codes 0 and 1, where the capacitance is least.
  alterparam code = 1
  reset
  save v(outi_p) v(outi_n)
  tran 2p 25n 0 10p
  let outi = v(outi_p) - v(outi_n)
  meas tran rise_a when outi=0 td=16n rise=1
  meas tran rise_b when outi=0 td=16n rise=11
  let freq = 10 / (rise_b - rise_a)
  set freq_list = ( $freq_list $&freq )

  * Code 15 holds every drain at 0 V until 2 ns, then the bank steps to code 0.
  alterparam code = 0
  alterparam code_start = 15
  reset
  tran 2p 25n 0 10p
  let outi = v(outi_p) - v(outi_n)
  meas tran rise_a when outi=0 td=16n rise=1
  meas tran rise_b when outi=0 td=16n rise=11
  let freq = 10 / (rise_b - rise_a)
  set freq_list = ( $freq_list $&freq )
  alterparam code_start = -1

  * A 0.1 V common-mode step against a 0.1 V differential step, both from the code-8 run.
  alterparam code = 8
  alterparam tune_cm = 1.0
  reset
  tran 2p 25n 0 10p
  let outi = v(outi_p) - v(outi_n)
  meas tran rise_a when outi=0 td=16n rise=1
  meas tran rise_b when outi=0 td=16n rise=11
  let freq = 10 / (rise_b - rise_a)
  set freq_list = ( $freq_list $&freq )
  alterparam tune_cm = 0.9
  alterparam tune = 0.1
  reset
  tran 2p 25n 0 10p
  let outi = v(outi_p) - v(outi_n)
  meas tran rise_a when outi=0 td=16n rise=1
  meas tran rise_b when outi=0 td=16n rise=11
  let freq = 10 / (rise_b - rise_a)
  set freq_list = ( $freq_list $&freq )
end

* FIGURES
let f0 = $freq_list[1]
let f0_up = $freq_list[2]
let f0_down = $freq_list[3]
let f15 = $freq_list[4]
let f15_up = $freq_list[5]
let f15_down = $freq_list[6]
let f8 = $freq_list[7]
let span = 100 * (f0 - f15) / ((f0 + f15) / 2)
let up = 100 * min(f0_up / f0 - 1, f15_up / f15 - 1)
let down = 100 * min(1 - f0_down / f0, 1 - f15_down / f15)
let f0_ghz = f0 / 1e9
let f8_ghz = f8 / 1e9
let f15_ghz = f15 / 1e9
let ratio_error = max(max(abs($ratio_list[1] - 16), abs($ratio_list[2] - 16)), abs($ratio_list[3] - 16))
let least_margin = 1000 * min(min(min($margin_list[1], $margin_list[2]), min($margin_list[3], $margin_list[4])),
+ min($margin_list[5], $margin_list[6]))
echo span_pct = $&span
echo up_pct = $&up
echo down_pct = $&down
echo margin_mv = $&least_margin
echo f0_ghz = $&f0_ghz
echo f8_ghz = $&f8_ghz
echo f15_ghz = $&f15_ghz
echo divide_ratio_code0 = $ratio_list[1]
echo divide_ratio_code15 = $ratio_list[2]
echo divide_ratio_code8 = $ratio_list[3]
echo divide_ratio_error = $&ratio_error
if $typical eq 1
  let f1 = $freq_list[8]
  let f0_drains_low = $freq_list[9]
  let f8_cm_high = $freq_list[10]
  let f8_up = $freq_list[11]
  let largest_step = 100 * (f0 / f1 - 1)
  let drain_shift = 100 * (f0_drains_low / f0 - 1)
  let cm_ratio = abs((f8_cm_high - f8) / (f8_up - f8))
  echo largest_step_pct = $&largest_step
  echo drain_start_shift_pct = $&drain_shift
  echo tune_cm_ratio = $&cm_ratio
end
.endc
.end
