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

* SLICER PREAMP
* The StrongARM's input pair is off while it resets and turns on at the clock edge, which kicks
* its gates and raises their capacitance some twenty times. Behind series resistors only a few
* percent of the input was left at the decision, so a femtofarad more on one side outweighed the
* threshold. The preamp keeps the kick off the filter outputs, and its 1 pF loads hold most of
* the input through the edge.
xslice_in_p slice_n slice_gate_p slice_tail vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; weak inversion at 1 uA, gate at vcm leaves the tail its headroom at slow_cold
xslice_in_n slice_p slice_gate_n slice_tail vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; matches xslice_in_p
xslice_tail slice_tail nbias vss vss sg13_lv_nmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 2 uA as two bias units
xslice_load_p vdd slice_p vss rhigh w=0.5u l=105u  ; 340 kohm, gain 7 at tt and the StrongARM's inputs near 0.83 V
xslice_load_n vdd slice_n vss rhigh w=0.5u l=105u  ; matches xslice_load_p
xslice_cp slice_p vss cap_cmim w=26u l=26u  ; 1 pF against about 0.4 pF of StrongARM gate, pole near 600 kHz
xslice_cn slice_n vss cap_cmim w=26u l=26u  ; matches xslice_cp

* IDLE THRESHOLD
* The sink draws its current from bandpass_p through xslice_drop_p, so xslice_in_p sees the
* band-pass output less a fixed drop on rhigh and a silent filter gives 0. The drop follows the
* rhigh loads of the preamp stages, as the band-pass noise does. It is held to 25 mV at
* slow_cold, because there the OTAs limit the band-pass output to about 48 mV at -42 dBm. The
* off copies on the n side keep the two gates' loads equal.
xslice_drop_p bandpass_p slice_gate_p vss rhigh w=0.5u l=275u  ; 0.9 Mohm, 18 mV at tt, 25 mV at slow_cold, 11 mV at fast_hot
xslice_drop_n bandpass_n slice_gate_n vss rhigh w=0.5u l=275u  ; matches xslice_drop_p, carries no current
xslice_sink slice_gate_p nbias vss vss sg13_lv_nmos w=0.3u l=40u as=0.1p ad=0.1p ps=1.3u pd=1.3u  ; 20 nA within 4% at every corner
xslice_dummy slice_gate_n vss vss vss sg13_lv_nmos w=0.3u l=40u as=0.1p ad=0.1p ps=1.3u pd=1.3u  ; off, matches xslice_sink

* WIRE LOADS
xw1 slice_clock vss cparasitic c=20f
xw6 preamp_p vss cparasitic c=20f
xw7 preamp_n vss cparasitic c=20f
xw8 bandpass_p vss cparasitic c=20f
xw9 bandpass_n vss cparasitic c=20f
xw17 slice_p vss cparasitic c=5f
xw18 slice_n vss cparasitic c=5f
xw19 slice_tail vss cparasitic c=3f
xw20 slice_gate_p vss cparasitic c=3f
xw21 slice_gate_n vss cparasitic c=3f

* CALIBRATION LOGIC
* Placed last, so that the mismatch drawn for every analog device comes first and does not
* depend on how the logic is simulated.
xlogic vdd vss clk_slice clk_sar rst_n cmp code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ code_load code0 code1 code2 code3 code4 code5 cal_done master_pd det_rst share strobe zero store
+ cal_logic_block

.ends receiver
