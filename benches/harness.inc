* Pins, sources and loads of the channel, shared by the whole-channel testbenches. A deck sets
* supply_start, t_release, tone_delay, sar_delay, code_in and code_load, and drives rf_source itself.

* SUPPLY RAMP AND REFERENCE
vsupply vdd 0 pwl(0 {supply_start} 10u {vdd})
iref vdd iref dc 1u

* CLOCKS AND RESET
* The logic samples clk_sar on rising edges of clk_slice. A deck sets sar_delay a quarter of the
* slice period ahead of one of its edges (6.875 us), because with both edges at one instant the
* sample was a race that the input buffers' delays decided.
vslice slice_source 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rslice slice_source clk_slice 1k
vsar sar_source 0 pulse(0 {vdd} {sar_delay} 1n 1n 4.999u 10u)
rsar sar_source clk_sar 1k
vreset reset_source 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})
rreset reset_source rst_n 1k

* CALIBRATION TONE
vtone tone_source 0 pulse(0 0.1 {tone_delay} 5n 5n 1.995u 4u)
rtone tone_source cal_tone 10k
cpad_tone cal_tone 0 150f

* STORED CODE PINS
vload load_source 0 dc {code_load * vdd}
rload load_source code_load 1k
vin0 in0_source 0 dc {(code_in - 2 * floor(code_in / 2)) * vdd}
vin1 in1_source 0 dc {(floor(code_in / 2) - 2 * floor(code_in / 4)) * vdd}
vin2 in2_source 0 dc {(floor(code_in / 4) - 2 * floor(code_in / 8)) * vdd}
vin3 in3_source 0 dc {(floor(code_in / 8) - 2 * floor(code_in / 16)) * vdd}
vin4 in4_source 0 dc {(floor(code_in / 16) - 2 * floor(code_in / 32)) * vdd}
vin5 in5_source 0 dc {(floor(code_in / 32) - 2 * floor(code_in / 64)) * vdd}
rin0 in0_source code_in0 1k
rin1 in1_source code_in1 1k
rin2 in2_source code_in2 1k
rin3 in3_source code_in3 1k
rin4 in4_source code_in4 1k
rin5 in5_source code_in5 1k

* L-MATCH AND PAD
* Series coil of 368 nH (1 kohm at 433 MHz) with its Q of 20, and a shunt capacitor that
* tops the pad and the detector input up to resonance.
rsource rf_source match_in 50
lmatch match_in match_mid 368n
rcoil match_mid rf_in 50
cshunt rf_in 0 157f
cpad_rf rf_in 0 150f

* OUTPUT LOADS
cbit bit_out 0 20f
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f
ccode4 code4 0 20f
ccode5 code5 0 20f
cdone cal_done 0 20f
