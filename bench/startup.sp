jerboa-iq startup: whole IP with jerboa_cal co-simulated, short window, up to the first decision
* Run by bench/startup.py, which sets $ROOT, writes noise.spice and copies in the compiled logic.
.include $ROOT/circuit/jerboa_iq_rail.spice
.include $ROOT/circuit/jerboa_iq_analog.spice
.include $ROOT/circuit/jerboa_iq.spice
.include $ROOT/bench/thresholds.spice

* ngspice lower-cases the path in sim_args, so bench/startup.py copies the compiled logic into the run folder.
.model jerboa_cal_logic d_cosim simulation="ivlng" sim_args=["jerboa_cal.vvp"] delay=1p

* SUPPLIES, REFERENCES AND TUNE
* The operating point stands for supplies, reference and bias that have been valid for more than 10 us
* before reset is released.
.param tune = 0
.include $ROOT/bench/bench_sources.spice
vlogic vdig 0 {vdig}

* CLOCK, RESET AND WINDOW SELECT
vclock clk_ref_source 0 pulse(0 {vdig} 3n 1n 1n 11.5n 25n)
rclock clk_ref_source clk_ref 50
vreset rst_n_source 0 pwl(0 0 5n 0 6n {vdig})
rreset rst_n_source rst_n 50
vwindow win_short 0 {vdig}

* THRESHOLD OF CODE 8 AND EDGES COUNTED, AS NODES FOR THE MEASURES
vthreshold threshold 0 {short_threshold_8}
vedges window_edges 0 {short_window_edges}

xdut vdd3v3 vdig 0 vref ibias tune_p tune_n clk_ref rst_n win_short outi_p outi_n outq_p outq_n
+ cal_done cal_fail count0 count1 count2 count3 count4 count5 count6 count7 count8 jerboa_iq

* MIXER SWITCH GATES
.include $ROOT/bench/mixer_gates.spice

* RING NOISE
* Seeded gaussian currents across each stage's outputs, 10 ps samples from 63 to 108 ns, written by
* bench/startup.py into noise.spice and sized from .noise of the stopped ring, so the ring starts from noise
* of its own size and not from a kick. Enable comes at about 78 ns. Outside that span the samples would only
* add breakpoints, since the ring is stopped before it and at full swing after it.
.include noise.spice
gnoise_i xdut.xanalog.xrail.ip xdut.xanalog.xrail.in noise_i 0 1
gnoise_q xdut.xanalog.xrail.qp xdut.xanalog.xrail.qn noise_q 0 1

.control
set num_threads=1

* TRANSIENT
save v(outi_p) v(outi_n) v(outq_p) v(outq_n) v(xdut.osc_en) v(xdut.code2) v(xdut.code3)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8)
+ v(xdut.xanalog.vreg) v(xdut.xanalog.xrail.nbias) v(vdig) v(threshold) v(window_edges) v(xdut.div_clk)
* The first decision comes between 320 and 360 ns with the corner, so the run pauses there and goes on for
* 3 ns to read the count.
* A 20 ps largest step reads the ring about 0.5% slow. The rows here judge the start-up time and the first count
* against the frequency of the same run, which that does not move, and it saves about a quarter of the run.
stop when v(xdut.code2) > 0.8 when time > 150n
tran 2p 420n 0 20p
let decision_seen = time[length(time) - 1]
let stop_at = decision_seen + 3n
delete all
stop when time > $&stop_at
resume
let outi = v(outi_p) - v(outi_n)
let outq = v(outq_p) - v(outq_n)

meas tran logic_rail find v(vdig) at=1n
meas tran code8_threshold find v(threshold) at=1n
meas tran edges_counted find v(window_edges) at=1n
let half_logic = logic_rail / 2
meas tran t_enable when v(xdut.osc_en)=$&half_logic rise=1
meas tran t_decision when v(xdut.code2)=$&half_logic rise=1
let enable_ns = 1e9 * t_enable
echo enable_ns = $&enable_ns

* STEADY SWING BEFORE THE DECISION
let steady_from = t_decision - 60n
let steady_to = t_decision - 5n
meas tran steady_i pp outi from=$&steady_from to=$&steady_to
meas tran steady_q pp outq from=$&steady_from to=$&steady_to
let full_i = 0.45 * steady_i
let full_q = 0.45 * steady_q
meas tran t_full_i when outi=$&full_i rise=1 td=$&t_enable
meas tran t_full_q when outq=$&full_q rise=1 td=$&t_enable
let swing_time = 1e9 * (max(t_full_i, t_full_q) - t_enable)
let quiet_from = t_enable - 10n
let quiet_until = t_enable - 1n
meas tran stopped_i pp outi from=$&quiet_from to=$&quiet_until
let stopped_swing = 1000 * stopped_i
let steady_swing = 1000 * min(steady_i, steady_q)
echo swing_ns = $&swing_time

* DIVIDER WHILE STOPPED
* Rising edges of div_clk from 5 ns to enable; the divider must stay static while the ring is stopped.
let div_high = v(xdut.div_clk) gt half_logic
let last = length(div_high) - 1
let div_rises = (div_high[1,last] gt div_high[0,last-1]) * (time[1,last] gt 5n) * (time[1,last] lt t_enable)
let stopped_edges = mean(div_rises) * length(div_rises)
echo stopped_div_edges = $&stopped_edges
echo stopped_mvpp = $&stopped_swing
echo steady_mvpp = $&steady_swing

* FREQUENCY OVER THE FIRST WINDOW
* The window opens two reference cycles after enable and lasts four.
let window_from = t_enable + 50n
meas tran t_first when outi=0 rise=1 td=$&window_from
meas tran t_last when outi=0 rise=181 td=$&window_from
let ring_freq = 180 / (t_last - t_first)
let expected_count = edges_counted * ring_freq * 100n / 16

* FIRST COUNT AND DECISION
let read_at = t_decision + 2n
meas tran bit0 find v(count0) at=$&read_at
meas tran bit1 find v(count1) at=$&read_at
meas tran bit2 find v(count2) at=$&read_at
meas tran bit3 find v(count3) at=$&read_at
meas tran bit4 find v(count4) at=$&read_at
meas tran bit5 find v(count5) at=$&read_at
meas tran bit6 find v(count6) at=$&read_at
meas tran bit7 find v(count7) at=$&read_at
meas tran bit8 find v(count8) at=$&read_at
meas tran kept_bit find v(xdut.code3) at=$&read_at
let first_count = (bit0 gt half_logic) + 2 * (bit1 gt half_logic) + 4 * (bit2 gt half_logic)
+ + 8 * (bit3 gt half_logic) + 16 * (bit4 gt half_logic) + 32 * (bit5 gt half_logic)
+ + 64 * (bit6 gt half_logic) + 128 * (bit7 gt half_logic) + 256 * (bit8 gt half_logic)
let count_err = abs(first_count - expected_count)
let kept = kept_bit gt half_logic
let should_keep = expected_count gt code8_threshold
let step_right = kept eq should_keep
echo count_error = $&count_err
echo first_step_right = $&step_right
echo first_count = $&first_count
echo expected_count = $&expected_count
let freq_ghz = ring_freq / 1e9
echo window_freq_ghz = $&freq_ghz

* RAIL AND BIAS AT ENABLE
let settle_to = t_enable + 30n
meas tran vreg_before avg v(xdut.xanalog.vreg) from=$&quiet_from to=$&t_enable
meas tran vreg_high max v(xdut.xanalog.vreg) from=$&t_enable to=$&settle_to
meas tran vreg_low min v(xdut.xanalog.vreg) from=$&t_enable to=$&settle_to
meas tran nbias_before avg v(xdut.xanalog.xrail.nbias) from=$&quiet_from to=$&t_enable
meas tran nbias_low min v(xdut.xanalog.xrail.nbias) from=$&t_enable to=$&settle_to
meas tran vreg_steady avg v(xdut.xanalog.vreg) from=$&steady_from to=$&steady_to
meas tran vreg_ripple pp v(xdut.xanalog.vreg) from=$&steady_from to=$&steady_to
let rail_step = 1000 * max(vreg_high - vreg_before, vreg_before - vreg_low)
let rail_shift = 1000 * (vreg_steady - vreg_before)
let rail_ripple = 1000 * vreg_ripple
echo rail_shift_mv = $&rail_shift
echo rail_ripple_mvpp = $&rail_ripple
let bias_droop = 100 * (nbias_before - nbias_low) / nbias_before
echo rail_step_mv = $&rail_step
echo nbias_droop_pct = $&bias_droop
.endc
.end
