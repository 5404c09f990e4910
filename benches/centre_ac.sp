teatunewake centre bench, second run: response from the preamp input at a loaded code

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

* The master's hold nodes float behind open switches while it is powered down, and the
* operating point failed at slow_cold without a path to ground. 1 Tohm at every node is six
* decades above the reactance of 1 pF at 250 kHz.
.option rshunt=1e12

.control
set num_threads=1

* The operating point at reltol 1e-4 failed at slow_cold for some codes (every node at nan,
* gmin and source stepping both failed). At reltol 1e-3 it converges, and vtn and the
* response agreed with the 1e-4 solution within 1 nV and 1e-7 where both converged.
option reltol=1e-3
op
wrdata centre_op.dat v(xreceiver.vtn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
ac dec 200 50k 2meg
let response = abs(v(xreceiver.bandpass_p) - v(xreceiver.bandpass_n))
wrdata centre_ac.dat response
.endc

.end
