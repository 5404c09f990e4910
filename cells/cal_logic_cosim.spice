* The synthesised cal_logic netlist of kit cells runs in Icarus under d_cosim, because as kit-cell
* transistors it alone takes about 27 minutes per 100 us of calibration. Every crossing into or
* out of it is a kit buffer, except clk_slice. A buffer there switched on each of its 4 million
* edges a second and took 40% of a calibrating run's time points, so its bridge reads the pin
* directly.
.subckt cal_logic_block vdd vss clk_slice clk_sar rst_n cmp code_in0 code_in1 code_in2 code_in3
+ code_in4 code_in5 code_load code0 code1 code2 code3 code4 code5 cal_done master_pd det_rst share strobe
+ zero store

* INPUT BUFFERS
xbuf_sar logic_sar clk_sar vdd vss sg13g2_buf_1
xbuf_reset logic_reset rst_n vdd vss sg13g2_buf_1
xbuf_cmp logic_cmp cmp vdd vss sg13g2_buf_1
xbuf_in0 logic_in0 code_in0 vdd vss sg13g2_buf_1
xbuf_in1 logic_in1 code_in1 vdd vss sg13g2_buf_1
xbuf_in2 logic_in2 code_in2 vdd vss sg13g2_buf_1
xbuf_in3 logic_in3 code_in3 vdd vss sg13g2_buf_1
xbuf_in4 logic_in4 code_in4 vdd vss sg13g2_buf_1
xbuf_in5 logic_in5 code_in5 vdd vss sg13g2_buf_1
xbuf_load logic_load code_load vdd vss sg13g2_buf_1

* ICARUS CORE
aenter [clk_slice logic_sar logic_reset logic_cmp logic_in0 logic_in1 logic_in2 logic_in3 logic_in4
+ logic_in5 logic_load] [d_clock d_sar d_reset d_cmp d_in0 d_in1 d_in2 d_in3 d_in4 d_in5 d_load] logic_enter
acore [d_clock d_sar d_reset d_cmp d_in0 d_in1 d_in2 d_in3 d_in4 d_in5 d_load]
+ [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_done d_pd d_rst d_share d_strobe d_zero d_store] logic_core
aleave [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_done d_pd d_rst d_share d_strobe d_zero d_store]
+ [core_code0 core_code1 core_code2 core_code3 core_code4 core_code5 core_done core_pd core_rst core_share
+ core_strobe core_zero core_store] logic_leave
.model logic_enter adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cal_logic_cosim.vvp"] delay=10p
.model logic_leave dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* OUTPUT BUFFERS
xbuf_code0 code0 core_code0 vdd vss sg13g2_buf_1
xbuf_code1 code1 core_code1 vdd vss sg13g2_buf_1
xbuf_code2 code2 core_code2 vdd vss sg13g2_buf_1
xbuf_code3 code3 core_code3 vdd vss sg13g2_buf_1
xbuf_code4 code4 core_code4 vdd vss sg13g2_buf_1
xbuf_code5 code5 core_code5 vdd vss sg13g2_buf_1
xbuf_done cal_done core_done vdd vss sg13g2_buf_1
xbuf_pd master_pd core_pd vdd vss sg13g2_buf_1
xbuf_rst det_rst core_rst vdd vss sg13g2_buf_1
xbuf_share share core_share vdd vss sg13g2_buf_1
xbuf_strobe strobe core_strobe vdd vss sg13g2_buf_1
xbuf_zero zero core_zero vdd vss sg13g2_buf_1
xbuf_store store core_store vdd vss sg13g2_buf_1

.ends cal_logic_block
