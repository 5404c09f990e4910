yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(LOGIC_OUT)

read_liberty -lib $lib
read_slang rtl/cal_logic.sv --top cal_logic
hierarchy -check -top cal_logic
synth -top cal_logic -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
stat -liberty $lib
check -assert
write_verilog -noattr -noexpr $out/cal_logic_syn.v
