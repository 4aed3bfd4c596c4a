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

* CODES 0, 15 AND 8
* Order of freq_list: code 0 at tune 0, +0.4, -0.4, then code 15 likewise, then code 8 at zero tune, then the
* typical corner's code 1, code 0 from drains at 0 V, and the common-mode and differential steps.
foreach code_value 0 15 8
  set tunes = ( 0 0.4 -0.4 )
  if $code_value eq 8
    set tunes = ( 0 )
  end
  foreach tune_value $tunes
    alterparam code = $code_value
    alterparam tune = $tune_value
    reset
    save v(outi_p) v(outi_n) v(div_clk) v(vdd3v3)
    save @m.xrep_pair_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep_pair_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xrep_pair_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep_pair_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xrep_follow_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep_follow_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xrep_follow_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep_follow_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xrep_tail.msky130_fd_pr__nfet_01v8[vds] @m.xrep_tail.msky130_fd_pr__nfet_01v8[vdsat]
    tran 2p 18n 0 10p
    let outi = v(outi_p) - v(outi_n)
    meas tran rise_a when outi=0 td=8n rise=1
    meas tran rise_b when outi=0 td=8n rise=11
    let freq = 10 / (rise_b - rise_a)
    set freq_list = ( $freq_list $&freq )

    * Divide ratio at zero tune: rising zero crossings of the ring within the last whole period of div_clk.
    * The first periods after the operating point can be irregular while the divider's latches leave their
    * balanced state.
    if abs($tune_value) lt 0.01
      let divider = v(div_clk)
      let last = length(outi) - 1
      let div_before = divider[0,last-1] - 0.9
      let div_after = divider[1,last] - 0.9
      let div_rises = (div_before lt 0) * (div_after ge 0) * (time[1,last] gt 1e-9)
      let div_times = div_rises * (time[0,last-1] - div_before * (time[1,last] - time[0,last-1]) / (div_after - div_before + 1e-12))
      let div_b = vecmax(div_times)
      let div_a = vecmax(div_times * (div_times lt div_b - 1e-12))
      let before = outi[0,last-1]
      let after = outi[1,last]
      let crossing = time[0,last-1] - before * (time[1,last] - time[0,last-1]) / (after - before + 1e-12)
      let ring_rises = (before lt 0) * (after ge 0) * (crossing ge div_a) * (crossing lt div_b)
      let ratio = mean(ring_rises) * length(ring_rises)
      set ratio_list = ( $ratio_list $&ratio )
    end

    * Least Vds - Vdsat over the last 10 ns of the pair, followers and tail of stage i
    let excess_pair_p = @m.xrep_pair_p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep_pair_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let excess_pair_n = @m.xrep_pair_n.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep_pair_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let excess_follow_p = @m.xrep_follow_p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep_follow_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let excess_follow_n = @m.xrep_follow_n.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep_follow_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let excess_tail = @m.xrep_tail.msky130_fd_pr__nfet_01v8[vds] - @m.xrep_tail.msky130_fd_pr__nfet_01v8[vdsat]
    meas tran least_pair_p min excess_pair_p from=8n to=18n
    meas tran least_pair_n min excess_pair_n from=8n to=18n
    meas tran least_follow_p min excess_follow_p from=8n to=18n
    meas tran least_follow_n min excess_follow_n from=8n to=18n
    meas tran least_tail min excess_tail from=8n to=18n
    let margin = min(min(min(least_pair_p, least_pair_n), min(least_follow_p, least_follow_n)), least_tail)
    set margin_list = ( $margin_list $&margin )
    meas tran supply find v(vdd3v3) at=1n
  end
end
set typical = 0
if abs(supply - 3.3) lt 0.01
  set typical = 1
end

* TYPICAL CORNER ONLY
* Code 1 (the bank's largest step is between codes 0 and 1, where the capacitance is least), code 0 with every
* drain held at 0 V by code 15 until 2 ns, and a 0.1 V common-mode step against a 0.1 V differential step at
* code 8, at the typical corner alone to keep CI time.
if $typical eq 1
  foreach variant 1 2 3 4
    alterparam code = 8
    alterparam code_start = -1
    alterparam tune_cm = 0.9
    alterparam tune = 0
    if $variant eq 1
      alterparam code = 1
    end
    if $variant eq 2
      alterparam code = 0
      alterparam code_start = 15
    end
    if $variant eq 3
      alterparam tune_cm = 1.0
    end
    if $variant eq 4
      alterparam tune = 0.1
    end
    * The drains started at 0 V take longer to settle, so that run keeps the longer window of the earlier
    * .ic start.
    set stop = 18n
    set from = 8n
    if $variant eq 2
      set stop = 25n
      set from = 16n
    end
    reset
    save v(outi_p) v(outi_n)
    tran 2p $stop 0 10p
    let outi = v(outi_p) - v(outi_n)
    meas tran rise_a when outi=0 td=$from rise=1
    meas tran rise_b when outi=0 td=$from rise=11
    let freq = 10 / (rise_b - rise_a)
    set freq_list = ( $freq_list $&freq )
  end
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
