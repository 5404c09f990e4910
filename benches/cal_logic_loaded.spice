* Stands in for cal_logic_block with code_load asserted, where the logic's code output is code_in
* and the master is powered down. A deck uses it for AC analysis, which d_cosim cannot serve
* after a transient. It adds no analog device ahead of the channel's own, so a mismatch sample
* draws the same values as in the calibrating run.
.subckt cal_logic_block vdd vss clk_slice clk_sar rst_n cmp code_in0 code_in1 code_in2 code_in3
+ code_in4 code_in5 code_load code0 code1 code2 code3 code4 code5 cal_done master_pd det_rst share strobe
+ zero store

* CODE PATH
xbuf_code0 code0 code_in0 vdd vss sg13g2_buf_1
xbuf_code1 code1 code_in1 vdd vss sg13g2_buf_1
xbuf_code2 code2 code_in2 vdd vss sg13g2_buf_1
xbuf_code3 code3 code_in3 vdd vss sg13g2_buf_1
xbuf_code4 code4 code_in4 vdd vss sg13g2_buf_1
xbuf_code5 code5 code_in5 vdd vss sg13g2_buf_1

* HELD CONTROLS
xtie_done cal_done vdd vss sg13g2_tiehi
xtie_pd master_pd vdd vss sg13g2_tiehi
xtie_rst det_rst vdd vss sg13g2_tiehi
xtie_share share vdd vss sg13g2_tielo
xtie_strobe strobe vdd vss sg13g2_tielo
xtie_zero zero vdd vss sg13g2_tielo
xtie_store store vdd vss sg13g2_tielo

.ends cal_logic_block
