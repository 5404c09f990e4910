teatunewake model bench, receiver run: stage gains, poles and the slicer's idle threshold at a loaded code

.include harness.inc
.include ../cells/channel.spice
.include ../cells/biquad.spice
.include cal_logic_loaded.spice

.param supply_start={vdd} t_release=15u tone_delay=0.3u sar_delay=6.875u code_in=32 code_load=1

* QUIET RF SOURCE
vrf rf_source 0 dc 0

* CHANNEL OPENED AT THE PREAMP INPUT
vinject_p envelope_p preamp_in_p dc 0 ac 0.5
vinject_n envelope_n preamp_in_n dc 0 ac -0.5
xreceiver vdd 0 preamp_in_p preamp_in_n nbias iref clk_slice clk_sar rst_n cal_tone code_in0 code_in1
+ code_in2 code_in3 code_in4 code_in5 code_load bit_out code0 code1 code2 code3 code4 code5 cal_done receiver
xdetector vdd 0 rf_in envelope_p envelope_n nbias envdet

* The master's hold nodes float while it is powered down, as in centre_ac.sp.
.option rshunt=1e12

.control
set num_threads=1

* The operating point is taken at reltol 1e-3, as in centre_ac.sp, where 1e-4 failed at slow_cold.
option reltol=1e-3
op
let idle = v(xreceiver.slice_p) - v(xreceiver.slice_n)
wrdata model_receiver_op.dat idle v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
ac dec 50 100 50meg
let driven = abs(v(preamp_in_p) - v(preamp_in_n))
let first = abs(v(xreceiver.xpreamp.o1p) - v(xreceiver.xpreamp.o1n))
let second = abs(v(xreceiver.preamp_p) - v(xreceiver.preamp_n))
let bandpass = v(xreceiver.bandpass_p) - v(xreceiver.bandpass_n)
let slice = v(xreceiver.slice_p) - v(xreceiver.slice_n)
let filtered = abs(bandpass)
let sliced = abs(slice)
let sense = real(slice / bandpass)
wrdata model_receiver_ac.dat driven first second filtered sliced sense
.endc

.end
