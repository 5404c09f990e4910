teatunewake calib bench: supply ramp, reset release, calibration, then listening current

.include harness.inc
.include ../cells/channel.spice
.include ../cells/biquad.spice
.include ../cells/cal_logic_cosim.spice

.param supply_start=0 t_release=15u tone_delay=0.3u sar_delay=6.875u code_in=0 code_load=0
.csparam half_supply={vdd / 2}
.csparam t_limit={t_release + 130u}

* QUIET RF SOURCE
vrf rf_source 0 dc 0

xchannel vdd 0 rf_in iref clk_slice clk_sar rst_n cal_tone code_in0 code_in1 code_in2 code_in3 code_in4
+ code_in5 code_load bit_out code0 code1 code2 code3 code4 code5 cal_done channel

.control
set num_threads=1
save v(rst_n) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vsupply) v(bit_out)

* The run halts when cal_done rises and goes on for 26 us, past the listening window.
stop when v(cal_done) > $&half_supply
tran 5n $&t_limit 0 20n
let t_halt = time[length(time) - 1]
if t_halt < t_limit
  let t_end = t_halt + 26u
  delete all
  stop when time > $&t_end
  resume
end

wrdata calib.dat v(rst_n) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vsupply) v(bit_out)
.endc

.end
