teatunewake model bench, noise run: output noise of the front end, biquad and slicer preamp at a loaded code

.include harness.inc
.include ../cells/channel.spice
.include ../cells/biquad.spice
.include cal_logic_loaded.spice

.param supply_start={vdd} t_release=15u tone_delay=0.3u sar_delay=6.875u code_in=32 code_load=1

* QUIET RF SOURCE
vrf rf_source 0 dc 0

* CHANNEL OPENED AT THE PREAMP INPUT
* Only vinject_p carries the AC drive here, so each noise run reads its gain from one source.
vinject_p envelope_p preamp_in_p dc 0 ac 1
vinject_n envelope_n preamp_in_n dc 0
xreceiver vdd 0 preamp_in_p preamp_in_n nbias iref clk_slice clk_sar rst_n cal_tone code_in0 code_in1
+ code_in2 code_in3 code_in4 code_in5 code_load bit_out code0 code1 code2 code3 code4 code5 cal_done receiver
xdetector vdd 0 rf_in envelope_p envelope_n nbias envdet

* The master's hold nodes float while it is powered down, as in centre_ac.sp.
.option rshunt=1e12

.control
set num_threads=1
option reltol=1e-3
noise v(xreceiver.bandpass_p, xreceiver.bandpass_n) vinject_p dec 50 1k 20meg
setplot noise1
wrdata model_noise_bandpass.dat onoise_spectrum
setplot noise2
let bandpass_total = onoise_total
echo "model_deck noise_bandpass_total = $&bandpass_total"
noise v(xreceiver.slice_p, xreceiver.slice_n) vinject_p dec 50 1k 20meg
setplot noise3
wrdata model_noise_slice.dat onoise_spectrum
setplot noise4
let slice_total = onoise_total
echo "model_deck noise_slice_total = $&slice_total"
.endc

.end
