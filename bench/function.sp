jerboa-iq function: whole analog circuit at code 8 and at the code where 2.44 GHz lands, zero tune
.include $ROOT/bench/analog_fixture.spice
.include $ROOT/bench/thresholds.spice
.param code = 8
.param tune = 0
vunit_ratio unit_ratio 0 {bank_unit_ratio} ; the bank law, as a node for the measures

.control
set num_threads=1
save v(outi_p) v(outi_n) v(outq_p) v(outq_n) i(vsupply) v(unit_ratio)

* CODE 8
tran 2p 15n 0 10p
let outi = v(outi_p) - v(outi_n)
let outq = v(outq_p) - v(outq_n)
meas tran swing_i8 pp outi from=8n to=15n
meas tran swing_q8 pp outq from=8n to=15n
meas tran supply_avg avg i(vsupply) from=8n to=15n
meas tran rise_a when outi=0 td=8n rise=1
meas tran rise_b when outi=0 td=8n rise=11
let swing8 = 1000 * min(swing_i8, swing_q8)
let idd = -1000 * supply_avg
let freq8 = 10 / (rise_b - rise_a)
let freq8_ghz = freq8 / 1e9

* LANDING CODE
* Estimated from the code-8 frequency with the bank law of the threshold table, f proportional to 1/C.
meas tran unit find v(unit_ratio) at=1n
let landing = floor(((freq8 / 2.44e9) * (1 + 8 * unit) - 1) / unit + 0.5)
let landing = min(max(landing, 0), 15)
set swing8_value = "$&swing8"
set idd_value = "$&idd"
set freq8_value = "$&freq8_ghz"
set landing_value = "$&landing"
set unit_value = "$&unit"

alterparam code = $&landing
reset
tran 2p 15n 0 10p
let outi = v(outi_p) - v(outi_n)
let outq = v(outq_p) - v(outq_n)
meas tran swing_il pp outi from=8n to=15n
meas tran swing_ql pp outq from=8n to=15n
meas tran rise_c when outi=0 td=8n rise=1
meas tran rise_d when outi=0 td=8n rise=11
let landing_freq = 10 / (rise_d - rise_c)
let landing_swing = 1000 * min(swing_il, swing_ql)

* REFINED LANDING CODE
* One step toward 2.44 GHz where the landing frequency is further from it than half a step of the bank law,
* so the swing is judged at the code where calibration lands.
let landing = $landing_value
let unit = $unit_value
let step_slower = (1 + (landing + 1) * unit) / (1 + landing * unit)
let step_faster = (1 + landing * unit) / (1 + (landing - 1) * unit)
let refined = landing
if landing_freq gt 2.44e9 * sqrt(step_slower)
  let refined = min(landing + 1, 15)
end
if landing_freq lt 2.44e9 / sqrt(step_faster)
  let refined = max(landing - 1, 0)
end
set refined_value = "$&refined"
if refined ne landing
  alterparam code = $refined_value
  reset
  tran 2p 15n 0 10p
  let outi = v(outi_p) - v(outi_n)
  let outq = v(outq_p) - v(outq_n)
  meas tran swing_ir pp outi from=8n to=15n
  meas tran swing_qr pp outq from=8n to=15n
  meas tran rise_e when outi=0 td=8n rise=1
  meas tran rise_f when outi=0 td=8n rise=11
  let landing_freq = 10 / (rise_f - rise_e)
  let landing_swing = 1000 * min(swing_ir, swing_qr)
end
let landing_ghz = landing_freq / 1e9
let swing = min(landing_swing, $swing8_value)

echo swing_mvpp = $&swing
echo idd_ma = $idd_value
echo freq8_ghz = $freq8_value
echo estimated_code = $landing_value
echo landing_code = $refined_value
echo landing_ghz = $&landing_ghz
.endc
.end
