.subckt channel vdd vss rf_in iref clk_slice clk_sar rst_n cal_tone code_in0 code_in1 code_in2 code_in3
+ code_in4 code_in5 code_load bit_out code0 code1 code2 code3 code4 code5 cal_done
xreceiver vdd vss envelope_p envelope_n nbias iref clk_slice clk_sar rst_n cal_tone code_in0 code_in1
+ code_in2 code_in3 code_in4 code_in5 code_load bit_out code0 code1 code2 code3 code4 code5 cal_done receiver
xdetector vdd vss rf_in envelope_p envelope_n nbias envdet
.ends channel

* The blocks that act while the filter is tuned. They come first in the receiver, so their
* mismatch draws do not depend on the signal path behind them, and a calibrating run may hold
* them alone.
.subckt tuning vdd vss iref cal_tone code0 code1 code2 code3 code4 code5 master_pd det_rst share strobe
+ zero store nbias pbias vcm vtn cmp

* BIAS AND TUNING DAC
xbias vdd vss iref nbias pbias vcm bias
xdac vdd vss pbias code0 code1 code2 code3 code4 code5 vtn dac

* TUNING MASTER
xmaster vdd vss cal_tone vtn nbias pbias vcm master_pd det_rst share strobe zero store cmp cal_master

* WIRE LOADS
xw2 vtn vss cparasitic c=100f
xw3 nbias vss cparasitic c=50f
xw4 pbias vss cparasitic c=30f
xw5 vcm vss cparasitic c=50f
xw10 cmp vss cparasitic c=10f
xw11 master_pd vss cparasitic c=20f
xw12 det_rst vss cparasitic c=20f
xw13 share vss cparasitic c=20f
xw14 strobe vss cparasitic c=20f
xw15 zero vss cparasitic c=20f
xw16 store vss cparasitic c=20f

.ends tuning

* Everything behind the envelope detector, kept apart so that a testbench can drive the preamp.
.subckt receiver vdd vss envelope_p envelope_n nbias iref clk_slice clk_sar rst_n cal_tone code_in0
+ code_in1 code_in2 code_in3 code_in4 code_in5 code_load bit_out code0 code1 code2 code3 code4 code5 cal_done

* BIAS, DAC AND MASTER
xtuning vdd vss iref cal_tone code0 code1 code2 code3 code4 code5 master_pd det_rst share strobe zero
+ store nbias pbias vcm vtn cmp tuning

* SIGNAL PATH
xpreamp vdd vss envelope_p envelope_n preamp_p preamp_n nbias preamp
xfilter vdd vss preamp_p preamp_n bandpass_p bandpass_n vtn vcm biquad
* The slicer is clocked only once cal_done is high. Its bits mean nothing while the filter is
* being tuned, and a StrongARM firing at 2 MHz through the calibration would cost current and
* more than half of a calibration run's simulation time.
xgate_slice slice_clock clk_slice cal_done vdd vss sg13g2_and2_2
xslicer vdd vss slice_clock slice_p slice_n bit_out bit_out_n strongarm
* The series resistors keep the StrongARM's kickback off the filter outputs, where it reached
* about 9 mV peak to peak. A sink on slice_p sets a 0.75 mV idle threshold, so a silent
* filter gives 0 rather than bits decided by the slicer's own kickback.
xslice_rp bandpass_p slice_p vss rhigh w=0.5u l=31u  ; 100 kohm, pole near 6 MHz with the input pair
xslice_rn bandpass_n slice_n vss rhigh w=0.5u l=31u  ; matches xslice_rp
xslice_sink slice_p nbias vss vss sg13_lv_nmos w=0.3u l=40u as=0.1p ad=0.1p ps=1.3u pd=1.3u  ; 7.5 nA, 1/133 of a bias unit

* WIRE LOADS
xw1 slice_clock vss cparasitic c=20f
xw6 preamp_p vss cparasitic c=20f
xw7 preamp_n vss cparasitic c=20f
xw8 bandpass_p vss cparasitic c=20f
xw9 bandpass_n vss cparasitic c=20f
xw17 slice_p vss cparasitic c=5f
xw18 slice_n vss cparasitic c=5f

* CALIBRATION LOGIC
* Placed last, so that the mismatch drawn for every analog device comes first and does not
* depend on how the logic is simulated.
xlogic vdd vss clk_slice clk_sar rst_n cmp code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ code_load code0 code1 code2 code3 code4 code5 cal_done master_pd det_rst share strobe zero store
+ cal_logic_block

.ends receiver
