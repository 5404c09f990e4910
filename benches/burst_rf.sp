teatunewake burst bench, second run: loaded code, idle window, then an eight-cycle burst

.include harness.inc
.include ../cells/channel.spice
.include ../cells/biquad.spice
.include cal_logic_loaded.spice

* The run starts from its operating point at full supply with the code loaded, so the filter
* does not ring from a power-up. The logic stands in as its loaded state, because d_cosim
* doubled the time points under the carrier while the logic only holds code_in there.
.param supply_start={vdd} t_release=1u tone_delay=0.3u sar_delay=6.875u code_in=32 code_load=1
.param prf_dbm=-42 t_burst=22u
.param rf_peak={sqrt(8 * 50 * 10 ** ((prf_dbm - 30) / 10))}
.csparam t_stop={t_burst + 33u}

* KEYED RF SOURCE
* Eight 4 us subcarrier cycles, each with the carrier on for its first half. The source is
* zero outside the burst, so the error control takes long steps there.
vkey key 0 pulse(0 1 {t_burst} 1n 1n 2u 4u)
brf rf_source 0 v = {rf_peak} * v(key) * (time < {t_burst} + 32u) * sin(2 * pi * 433e6 * time)

* The master's hold nodes float behind open switches while it is powered down, and the
* operating point needs a path to ground there. 1 Tohm is six decades above the reactance of
* 1 pF at 250 kHz.
.option rshunt=1e12

xchannel vdd 0 rf_in iref clk_slice clk_sar rst_n cal_tone code_in0 code_in1 code_in2 code_in3 code_in4
+ code_in5 code_load bit_out code0 code1 code2 code3 code4 code5 cal_done channel

.control
set num_threads=1

* Gear damps the matched RF tank and reads the envelope about 20% low at 20 points a carrier
* cycle, so this run uses trapezoidal integration. reltol 1e-3 takes 2.4 times fewer points
* under the carrier and reads the envelope 5.3% low at tt, which errs on the side of a
* missed cycle.
option method=trap reltol=1e-3
save v(rst_n) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(bit_out)
+ v(xchannel.xreceiver.vtn) v(xchannel.envelope_p) v(xchannel.envelope_n)
tran 5n $&t_stop 0 20n
wrdata burst_rf.dat v(rst_n) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(bit_out)
+ v(xchannel.xreceiver.vtn) v(xchannel.envelope_p) v(xchannel.envelope_n)
.endc

.end
