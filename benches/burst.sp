teatunewake burst bench: calibration without RF, then an eight-cycle burst

.include harness.inc
.include ../cells/channel.spice
.include ../cells/biquad.spice
.include ../cells/cal_logic_cosim.spice

.param supply_start=0 t_release=15u tone_delay=0.3u sar_delay=7u code_in=0 code_load=0
.param prf_dbm=-42 t_burst=92u
.param rf_peak={sqrt(8 * 50 * 10 ** ((prf_dbm - 30) / 10))}

* KEYED RF SOURCE
* Eight 4 us subcarrier cycles, each with the carrier on for its first half.
vkey key 0 pulse(0 1 {t_burst} 1n 1n 2u 4u)
brf rf_source 0 v = {rf_peak} * v(key) * (time < {t_burst} + 32u) * sin(2 * pi * 433e6 * time)

xchannel vdd 0 rf_in iref clk_slice clk_sar rst_n cal_tone code_in0 code_in1 code_in2 code_in3 code_in4
+ code_in5 code_load bit_out code0 code1 code2 code3 code4 code5 cal_done channel

.control
set num_threads=1

* Gear damps the matched RF tank and reads the envelope about 20% low at 20 points a carrier
* cycle, so this run uses trapezoidal integration with the step left to the error control.
option method=trap
save v(rst_n) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(bit_out)
tran 1n 126u 0 5n
wrdata burst.dat v(rst_n) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(bit_out)
.endc

.end
