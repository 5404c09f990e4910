teatunewake front end: envelope detector and preamp at -42 dBm

* SUPPLY AND REFERENCE
Vsupply vdd 0 {vdd}
Vdetsupply vdd vdd_det 0
Vpresupply vdd vdd_pre 0
Iref 0 iref 1u
Xbias vdd 0 iref nbias pbias vcm bias

* KEYED RF SOURCE
* 63 nW available from 50 ohm is 5.02 mV peak open circuit, keyed 2 us on and 2 us off.
Vkey key 0 PULSE(0 1 1u 2n 2n 2u 4u)
Brf source 0 V = 5.02m * v(key) * sin(2 * pi * 433e6 * time)
Vrfac source source_ac DC 0 AC 0
Rsource source_ac match1 50

* L-MATCH
* Series coil of 368 nH (1 kohm at 433 MHz) with its Q of 20. The shunt capacitor tops up
* the pad and the detector input to 367 fF, which puts the peak at 433 MHz.
Lmatch match1 match2 368n
Rcoil match2 rf_in 50
Cshunt rf_in 0 157f
Cpad rf_in 0 150f

* FRONT END
Xdet vdd_det 0 rf_in det_p det_n nbias envdet
Vinjectp det_p pre_p DC 0 AC 0.5
Vinjectn det_n pre_n DC 0 AC -0.5
Xpre vdd_pre 0 pre_p pre_n out_p out_n nbias preamp

* BIQUAD INPUT AS LOAD
XCloadp out_p load_gp cap_cmim w=26u l=26u
XCloadn out_n load_gn cap_cmim w=26u l=26u
XRloadp load_gp vcm 0 rhigh w=0.5u l=1080u
XRloadn load_gn vcm 0 rhigh w=0.5u l=1080u
XMloadp vdd load_gp load_tail 0 sg13_lv_nmos w=8u l=1u as=4p ad=4p ps=17u pd=17u
XMloadn vdd load_gn load_tail 0 sg13_lv_nmos w=8u l=1u as=4p ad=4p ps=17u pd=17u
XMloadtail load_tail nbias 0 0 sg13_lv_nmos w=2u l=20u as=1p ad=1p ps=5u pd=5u
Xwire1 out_p 0 cparasitic c=20f
Xwire2 out_n 0 cparasitic c=20f

.control
set num_threads=1

* SMALL-SIGNAL GAIN
ac dec 20 1k 20meg
let gain = abs(v(out_p) - v(out_n)) / abs(v(pre_p) - v(pre_n))
meas ac preamp_gain find gain at=250k
let edge = preamp_gain / sqrt(2)
meas ac highpass when gain=edge rise=1
meas ac lowpass when gain=edge fall=1
let preamp_hp_khz = highpass / 1e3
let preamp_lp_mhz = lowpass / 1e6
print preamp_hp_khz preamp_lp_mhz

* MATCH TUNING
alter @vinjectp[acmag] = 0
alter @vinjectn[acmag] = 0
alter @vrfac[acmag] = 1
ac lin 141 380meg 520meg
let tank = abs(v(xdet.gate))
meas ac tank_peak_hz max_at tank
let match_peak_mhz = tank_peak_hz / 1e6
print match_peak_mhz

* BURSTS
* Gear damps the 433 MHz tank by about 13% at 20 points a carrier cycle, so the RF run uses
* trapezoidal integration, which keeps the gate swing within 1% and the envelope within 3%
* of a run at 90 points a cycle.
option method=trap
save v(det_p) v(det_n) v(out_p) v(out_n) v(xdet.gate) i(vdetsupply) i(vpresupply)
tran 0.1155n 8u 0 0.1155n
let envelope = v(det_p) - v(det_n)
meas tran envelope_on avg envelope from=6.7u to=7u
meas tran envelope_off avg envelope from=4.7u to=5u
let envdet_swing_mv = (envelope_on - envelope_off) * 1e3
meas tran gate_max max v(xdet.gate) from=2.5u to=2.9u
meas tran gate_min min v(xdet.gate) from=2.5u to=2.9u
let rf_gate_mv = (gate_max - gate_min) / 2 * 1e3
let output = v(out_p) - v(out_n)
meas tran output_max max output from=4.5u to=8u
meas tran output_min min output from=4.5u to=8u
let preamp_out_pp_mv = (output_max - output_min) * 1e3
let common = (v(out_p) + v(out_n)) / 2
meas tran preamp_cm_v avg common from=4u to=8u
meas tran envdet_current avg i(vdetsupply) from=4u to=8u
meas tran preamp_current avg i(vpresupply) from=4u to=8u
let envdet_ua = envdet_current * 1e6
let preamp_ua = preamp_current * 1e6
let frontend_ua = envdet_ua + preamp_ua
print envdet_swing_mv rf_gate_mv preamp_out_pp_mv envdet_ua preamp_ua frontend_ua
.endc

.end
