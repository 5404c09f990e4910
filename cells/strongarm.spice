.subckt strongarm vdd vss clk inp inn outp outn

* CLOCKED TAIL
XM0 tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=0.76p ps=6.2u pd=6.2u   ; low on-resistance, so the pair sets the current

* INPUT PAIR
XM1 sp inp tail vss sg13_lv_nmos w=10u l=5u ng=2 as=2.2p ad=1.7p ps=14.4u pd=10.7u   ; 50 um2 for offset, long channel keeps the kick small
XM2 sn inn tail vss sg13_lv_nmos w=10u l=5u ng=2 as=2.2p ad=1.7p ps=14.4u pd=10.7u   ; matched to XM1

* CROSS-COUPLED LATCH
XM3 lp ln sp vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.7u pd=4.7u   ; mid-size, latch offset divided by the pair gain
XM4 ln lp sn vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.7u pd=4.7u   ; matched to XM3
XM5 lp ln vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.7u pd=4.7u   ; regeneration to the rail
XM6 ln lp vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.7u pd=4.7u   ; matched to XM5

* PRECHARGE
XM7 lp clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; minimum length, resets in a few ns
XM8 ln clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; as XM7
XM9 sp clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; clears the pair drains to avoid memory
XM10 sn clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; as XM9

* SR LATCH OF NAND GATES
XM11 outp lp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; standard-cell drive
XM12 outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; as XM11
XM13 outp outn mp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; series pair at twice the width of one
XM14 mp lp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; as XM13
XM15 outn ln vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; mirror of XM11
XM16 outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; mirror of XM12
XM17 outn outp mn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; mirror of XM13
XM18 mn ln vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; mirror of XM14

* WIRE LOADS
Xw1 lp vss cparasitic c=3f
Xw2 ln vss cparasitic c=3f
Xw3 sp vss cparasitic c=2f
Xw4 sn vss cparasitic c=2f
Xw5 tail vss cparasitic c=3f
Xw6 outp vss cparasitic c=2f
Xw7 outn vss cparasitic c=2f

.ends strongarm
