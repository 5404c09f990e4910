teatunewake model bench, front-end run: detector gain and pole, and the preamp's output limits

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref vdd iref dc 1u
xbias vdd 0 iref nbias pbias vcm bias

* KEYED RF SOURCE
* The carrier is on at -42 dBm from 1 us to 3 us and at -50 dBm from 4.5 us to 6.5 us. The
* peak open-circuit voltage is sqrt(8 R P) into 50 ohm.
.param peak_42={sqrt(8 * 50 * 10 ** ((-42 - 30) / 10))} peak_50={sqrt(8 * 50 * 10 ** ((-50 - 30) / 10))}
vkey42 key42 0 pwl(0 0 1u 0 1.002u 1 3u 1 3.002u 0)
vkey50 key50 0 pwl(0 0 4.5u 0 4.502u 1 6.5u 1 6.502u 0)
brf rf_source 0 v = ({peak_42} * v(key42) + {peak_50} * v(key50)) * sin(2 * pi * 433e6 * time)

* L-MATCH AND PAD
* As in harness.inc: 368 nH with its Q of 20, topped up to resonance at 433 MHz.
rsource rf_source match_in 50
lmatch match_in match_mid 368n
rcoil match_mid rf_in 50
cshunt rf_in 0 157f
cpad_rf rf_in 0 150f

* DETECTOR, LOADED BY THE PREAMP AND THE BIQUAD INPUT
xdetector vdd 0 rf_in envelope_p envelope_n nbias envdet
xpreamp vdd 0 envelope_p envelope_n out_p out_n nbias preamp
xcload_p out_p load_gp cap_cmim w=26u l=26u
xcload_n out_n load_gn cap_cmim w=26u l=26u
xrload_p load_gp vcm 0 rhigh w=0.5u l=1080u
xrload_n load_gn vcm 0 rhigh w=0.5u l=1080u
xmload_p vdd load_gp load_tail 0 sg13_lv_nmos w=8u l=1u as=4p ad=4p ps=17u pd=17u
xmload_n vdd load_gn load_tail 0 sg13_lv_nmos w=8u l=1u as=4p ad=4p ps=17u pd=17u
xmload_tail load_tail nbias 0 0 sg13_lv_nmos w=2u l=20u as=1p ad=1p ps=5u pd=5u

* PREAMP DRIVEN HARD
* A 0.3 V differential step switches both stages fully, from 0.5 us one way and from 1.5 us
* the other. The coupling capacitors droop by only about 4% in the microsecond that is read.
vstep_p step_p 0 pwl(0 0.6 0.5u 0.6 0.502u 0.75 1.5u 0.75 1.502u 0.45)
vstep_n step_n 0 pwl(0 0.6 0.5u 0.6 0.502u 0.45 1.5u 0.45 1.502u 0.75)
xdriven vdd 0 step_p step_n driven_p driven_n nbias preamp
xdload_p driven_p dload_gp cap_cmim w=26u l=26u
xdload_n driven_n dload_gn cap_cmim w=26u l=26u
xdrload_p dload_gp vcm 0 rhigh w=0.5u l=1080u
xdrload_n dload_gn vcm 0 rhigh w=0.5u l=1080u
xdmload_p vdd dload_gp dload_tail 0 sg13_lv_nmos w=8u l=1u as=4p ad=4p ps=17u pd=17u
xdmload_n vdd dload_gn dload_tail 0 sg13_lv_nmos w=8u l=1u as=4p ad=4p ps=17u pd=17u
xdmload_tail dload_tail nbias 0 0 sg13_lv_nmos w=2u l=20u as=1p ad=1p ps=5u pd=5u

.control
set num_threads=1

* Gear damps the matched tank, so the run uses trapezoidal integration at 20 points a
* carrier cycle, as frontend.sp does.
option method=trap
save v(envelope_p) v(envelope_n) v(xdriven.o1p) v(xdriven.o1n) v(driven_p) v(driven_n)
tran 0.1155n 6.5u 0 0.1155n
let envelope = v(envelope_p) - v(envelope_n)
let first = v(xdriven.o1p) - v(xdriven.o1n)
let second = v(driven_p) - v(driven_n)
meas tran envelope_idle avg envelope from=0.7u to=1u
meas tran envelope_42 avg envelope from=2.7u to=3u
meas tran envelope_rest avg envelope from=4.2u to=4.5u
meas tran envelope_50 avg envelope from=6.2u to=6.5u
let rise_level = envelope_idle + 0.632 * (envelope_42 - envelope_idle)
meas tran rise_time when envelope=rise_level rise=1 from=1u
meas tran first_high avg first from=1.3u to=1.45u
meas tran first_low avg first from=2.3u to=2.45u
meas tran second_high avg second from=1.3u to=1.45u
meas tran second_low avg second from=2.3u to=2.45u
let envelope_rise_ns = (rise_time - 1u) * 1e9
echo "model_deck envelope_idle = $&envelope_idle"
echo "model_deck envelope_42 = $&envelope_42"
echo "model_deck envelope_rest = $&envelope_rest"
echo "model_deck envelope_50 = $&envelope_50"
echo "model_deck envelope_rise_ns = $&envelope_rise_ns"
echo "model_deck first_high = $&first_high"
echo "model_deck first_low = $&first_low"
echo "model_deck second_high = $&second_high"
echo "model_deck second_low = $&second_low"
.endc

.end
