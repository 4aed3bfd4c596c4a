jerboa-iq ldo_loop: regulator loop gain and supply rejection, loaded by the 1.8 V domain with the ring running and stopped

.include $ROOT/circuit/jerboa_iq_rail.spice

* SUPPLY AND BENCH SOURCES
vsupply vdd3v3 0 {vdd} ac 0
vreference reference 0 1.2
ibias_running 0 ibias_running 100u
ibias_stopped 0 ibias_stopped 100u
rref_running reference vref_running 1k
rref_stopped reference vref_stopped 1k

* TUNE, CODE 8 AND ENABLE
vtune tune_source 0 0.9
rtune_p_running tune_source tune_p_running 1k
rtune_n_running tune_source tune_n_running 1k
rtune_p_stopped tune_source tune_p_stopped 1k
rtune_n_stopped tune_source tune_n_stopped 1k
vhigh logic_high 0 {vdig}
vlow logic_low 0 0

* RING RUNNING
xldo_running vdd3v3 0 vref_running sink_running vreg_running vsense_running ldo
vinject_running vsense_running vreg_running dc 0 ac 1 ; loop break
xrail_running vdd3v3 0 vreg_running ibias_running sink_running tune_p_running tune_n_running logic_low logic_low logic_low logic_high
+ logic_high logic_low outi_p_running outi_n_running outq_p_running outq_n_running div_clk_running jerboa_iq_rail

* RING STOPPED
xldo_stopped vdd3v3 0 vref_stopped sink_stopped vreg_stopped vsense_stopped ldo
vinject_stopped vsense_stopped vreg_stopped dc 0 ac 1 ; loop break
xrail_stopped vdd3v3 0 vreg_stopped ibias_stopped sink_stopped tune_p_stopped tune_n_stopped logic_low logic_low logic_low logic_high
+ logic_low logic_low outi_p_stopped outi_n_stopped outq_p_stopped outq_n_stopped div_clk_stopped jerboa_iq_rail

.control
set num_threads=1
save vreg_running vsense_running vreg_stopped vsense_stopped

* LOOP GAIN
ac dec 50 1k 10g
let gain_running = -v(vreg_running)/v(vsense_running)
let gain_stopped = -v(vreg_stopped)/v(vsense_stopped)
let db_running = db(gain_running)
let db_stopped = db(gain_stopped)
let phase_running = 180/pi*cph(gain_running)
let phase_stopped = 180/pi*cph(gain_stopped)
let index = vector(length(db_running))
let last = length(db_running) - 1

* Crossings are interpolated from the last point above 0 dB, so no measure can fail.
* A loop that never crosses keeps a margin of -999.
let pm_running = -999
let ugf_running = 0
let k = vecmax((db_running gt 0)*index)
if db_running[k] gt 0
  if k lt last
    let x = db_running[k]/(db_running[k] - db_running[k+1])
    let ugf_running = real(frequency[k])*(real(frequency[k+1])/real(frequency[k]))^x
    let pm_running = 180 + phase_running[k] + x*(phase_running[k+1] - phase_running[k])
  end
end

let pm_stopped = -999
let ugf_stopped = 0
let k = vecmax((db_stopped gt 0)*index)
if db_stopped[k] gt 0
  if k lt last
    let x = db_stopped[k]/(db_stopped[k] - db_stopped[k+1])
    let ugf_stopped = real(frequency[k])*(real(frequency[k+1])/real(frequency[k]))^x
    let pm_stopped = 180 + phase_stopped[k] + x*(phase_stopped[k+1] - phase_stopped[k])
  end
end

* Gain margin at the first -180 degree crossing, interpolated in phase. A loop whose phase never reaches
* -180 degrees keeps the least margin above its unity-gain frequency.
let gm_running = -vecmax(db_running*(real(frequency) gt ugf_running) - 999*(real(frequency) le ugf_running))
let k = vecmin((phase_running le -180)*index + (phase_running gt -180)*1e9)
if k lt 1e9
  let x = (phase_running[k-1] + 180)/(phase_running[k-1] - phase_running[k])
  let gm_running = -(db_running[k-1] + x*(db_running[k] - db_running[k-1]))
end
let gm_stopped = -vecmax(db_stopped*(real(frequency) gt ugf_stopped) - 999*(real(frequency) le ugf_stopped))
let k = vecmin((phase_stopped le -180)*index + (phase_stopped gt -180)*1e9)
if k lt 1e9
  let x = (phase_stopped[k-1] + 180)/(phase_stopped[k-1] - phase_stopped[k])
  let gm_stopped = -(db_stopped[k-1] + x*(db_stopped[k] - db_stopped[k-1]))
end
let gain_margin = min(gm_running, gm_stopped)
set gain_margin = "$&gain_margin"

let margin = pm_running
let unity = ugf_running/1e6
if pm_stopped lt pm_running
  let margin = pm_stopped
  let unity = ugf_stopped/1e6
end
set margin = "$&margin"
set unity = "$&unity"

* SUPPLY REJECTION
alter vinject_running acmag=0
alter vinject_stopped acmag=0
alter vsupply acmag=1
ac dec 50 1k 10g
let index = vector(length(frequency))
let rejection_db_running = db(v(vreg_running))
let rejection_db_stopped = db(v(vreg_stopped))
let k = vecmax((real(frequency) le 1e6)*index)
let x = log10(1e6/real(frequency[k]))/log10(real(frequency[k+1])/real(frequency[k]))
let rejection_running = rejection_db_running[k] + x*(rejection_db_running[k+1] - rejection_db_running[k])
let rejection_stopped = rejection_db_stopped[k] + x*(rejection_db_stopped[k+1] - rejection_db_stopped[k])

* FIGURES
let rejection = rejection_running
if rejection_stopped gt rejection_running
  let rejection = rejection_stopped
end
echo phase_margin_deg = $margin
echo unity_mhz = $unity
echo gain_margin_db = $gain_margin
echo psr_1mhz_db = $&rejection
.endc
.end
