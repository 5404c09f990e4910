teatunewake model bench, calibrating run: the tuning blocks and the logic, with the comparator's input saved

.include harness.inc
.include ../cells/channel.spice
.include ../cells/cal_logic_cosim.spice

.param supply_start=0 t_release=15u tone_delay=0.3u sar_delay=6.875u code_in=0 code_load=0
.csparam half_supply={vdd / 2}
.csparam t_limit={t_release + 105u}

* QUIET RF SOURCE
vrf rf_source 0 dc 0

* TUNING BLOCKS AND LOGIC
xtuning vdd 0 iref cal_tone code0 code1 code2 code3 code4 code5 master_pd det_rst share strobe zero store
+ nbias pbias vcm vtn cmp tuning
xlogic vdd 0 clk_slice clk_sar rst_n cmp code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ code_load code0 code1 code2 code3 code4 code5 cal_done master_pd det_rst share strobe zero store
+ cal_logic_block
rbit_idle bit_out 0 1meg

.control
set num_threads=1
save v(rst_n) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(strobe) v(cmp)
+ v(xtuning.xmaster.cmp_p) v(xtuning.xmaster.cmp_n)

* The run halts 1 us after cal_done, once the last decision is in.
stop when v(cal_done) > $&half_supply
tran 5n $&t_limit 0 50n
let t_halt = time[length(time) - 1]
if t_halt < t_limit
  let t_end = t_halt + 1u
  delete all
  stop when time > $&t_end
  resume
end

let comparison = v(xtuning.xmaster.cmp_p) - v(xtuning.xmaster.cmp_n)
wrdata model_cal.dat v(rst_n) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(strobe) v(cmp)
+ comparison
.endc

.end
