teatunewake centre bench, first run: calibration of the channel driven at the preamp input

.include harness.inc
.include ../cells/channel.spice
.include ../cells/biquad.spice
.include ../cells/cal_logic_cosim.spice

.param supply_start=0 t_release=15u tone_delay=0.3u sar_delay=7u code_in=0 code_load=0

* QUIET RF SOURCE
vrf rf_source 0 dc 0

* CHANNEL OPENED AT THE PREAMP INPUT
xdetector vdd 0 rf_in envelope_p envelope_n nbias envdet
vinject_p envelope_p preamp_in_p dc 0 ac 0
vinject_n envelope_n preamp_in_n dc 0 ac 0
xreceiver vdd 0 preamp_in_p preamp_in_n nbias iref clk_slice clk_sar rst_n cal_tone code_in0 code_in1
+ code_in2 code_in3 code_in4 code_in5 code_load bit_out code0 code1 code2 code3 code4 code5 cal_done receiver

.control
set num_threads=1
save v(rst_n) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xreceiver.vtn)
tran 5n 100u 0 50n
wrdata centre_cal.dat v(rst_n) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xreceiver.vtn)
.endc

.end
