jerboa-iq core: vco_core alone at vreg, codes 0 and 15, zero tune
.param code = 0

* SUPPLIES AND REFERENCES
* vdd is vreg here. The bias block's 3.3 V branches and the regulator's amplifier sink see an ideal 3.3 V.
* The ring's tails take the filtered nbias_ring, whose bypass follows the core's own run level.
vrail vreg 0 {vdd}
vinput vdd3v3 0 3.3
ibias 0 ibias 100u
xbias vreg vdd3v3 0 ibias run nbias nbias_ring vdd3v3 bias

* TUNE AT ZERO DIFFERENCE
vtune tune_source 0 0.9
rtune_p tune_source tune_p 1k
rtune_n tune_source tune_n 1k
xvi vreg 0 nbias tune_p tune_n hold vctrl tune_vi

* CONTROLS AT BENCH LOGIC LEVELS
vcode0 code0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vcode1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 code3 0 {vdd * floor(code / 8)}
venable osc_en 0 {vdd}
vhold tune_hold 0 0
xdrive vreg 0 code0 code1 code2 code3 osc_en tune_hold sw0 sw1 sw2 sw3 run hold code_drive

* CORE AND THE WELL JUNCTIONS ITS EXTRACTION LACKS
xdut vreg 0 nbias_ring run vctrl sw0 sw1 sw2 sw3 ip in qp qn mid_i mid_q vco_core
xwells vreg 0 ip in qp qn mid_i mid_q vco_core_wells

* OUTPUT BUFFERS AND MIXER GATES
xbufi vreg 0 nbias ip in outi_p outi_n cml_buffer
xbufq vreg 0 nbias qp qn outq_p outq_n cml_buffer
.include $ROOT/bench/mixer_gates.spice

* PRE-BUFFER AND DUMMY TWIN
* Both drive four lvt gates like the divider's first clock pairs, which the analog top gives the dummy.
xprei vreg 0 nbias ip in divin_p divin_n cml_prebuffer
xpreq vreg 0 nbias qp qn dummy_p dummy_n cml_prebuffer
xdivin_p1 0 divin_p 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdivin_p2 0 divin_p 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdivin_n1 0 divin_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdivin_n2 0 divin_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p1 0 dummy_p 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p2 0 dummy_p 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n1 0 dummy_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n2 0 dummy_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.include $ROOT/circuit/bias.spice
.include $ROOT/circuit/tune_vi.spice
.include $ROOT/circuit/code_drive.spice
.include $ROOT/circuit/cml_buffer.spice
.include $ROOT/circuit/cml_prebuffer.spice
.include $ROOT/layout/vco_core_wells.spice

* START
* The bench measures the steady state, so a 50 fC pulse across stage i starts the ring near full swing at its own
* common mode.
ikick in ip pwl(0 0 10p 1m 50p 1m 60p 0)

.control
set num_threads=1
set freq_list = ( )

* CODES 0 AND 15
foreach code_value 0 15
  alterparam code = $code_value
  reset
  save v(ip) v(in)
  tran 2p 18n 0 10p
  let ring_i = v(ip) - v(in)
  meas tran rise_a when ring_i=0 td=8n rise=1
  meas tran rise_b when ring_i=0 td=8n rise=11
  let freq = 10 / (rise_b - rise_a)
  set freq_list = ( $freq_list $&freq )
end

* FIGURES
let f0 = $freq_list[1]
let f15 = $freq_list[2]
let span = 100 * (f0 - f15) / ((f0 + f15) / 2)
let f0_ghz = f0 / 1e9
let f15_ghz = f15 / 1e9
echo span_pct = $&span
echo f0_ghz = $&f0_ghz
echo f15_ghz = $&f15_ghz
.endc
.end
