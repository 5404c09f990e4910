.subckt strongarm vdd vss clk inp inn outp outn

* CLOCKED TAIL
XM0 tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=0.76p ps=6.2u pd=6.2u   ; low on-resistance, so the pair sets the current

* INPUT PAIR
XM1 sp inp tail vss sg13_lv_nmos w=10u l=5u ng=2 as=2.2p ad=1.7p ps=14.4u pd=10.7u   ; 50 um2 for offset, long channel keeps the kick small
XM2 sn inn tail vss sg13_lv_nmos w=10u l=5u ng=2 as=2.2p ad=1.7p ps=14.4u pd=10.7u   ; matched to XM1

* CROSS-COUPLED LATCH
XM3 lp ln sp vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.7u pd=4.7u   ; mid-size, latch offset divided by the pair gain
XM4 ln lp sn vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.7u pd=4.7u   ; matched to XM3
XM5 lp ln vdd vdd sg13_lv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.2u pd=5.2u   ; wider than XM3 to hold the meeting level of lp and ln up
XM6 ln lp vdd vdd sg13_lv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.2u pd=5.2u   ; matched to XM5

* PRECHARGE
XM7 lp clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; minimum length, resets in a few ns
XM8 ln clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; as XM7
XM9 sp clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; clears the pair drains to avoid memory
XM10 sn clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; as XM9

* BUFFERS
* lp and ln drive matched inverters only. A set-reset latch on them loads
* each side differently in its two states and shifts the next threshold.
* The inverters switch near 0.4 V, below the level where lp and ln meet
* while resolving, to keep both from setting the latch at once.
XM11 lpb lp vdd vdd sg13_lv_pmos w=0.3u l=3u as=0.1p ad=0.1p ps=1.3u pd=1.3u   ; weak pull-up, low threshold
XM12 lpb lp vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u   ; strong pull-down, low threshold
XM13 lnb ln vdd vdd sg13_lv_pmos w=0.3u l=3u as=0.1p ad=0.1p ps=1.3u pd=1.3u   ; matched to XM11
XM14 lnb ln vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u   ; matched to XM12

* SR LATCH OF NOR GATES
XM15 mp lnb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u   ; series pair at twice the width of one
XM16 outp outn mp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u   ; as XM15
XM17 outp lnb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u   ; standard-cell drive
XM18 outp outn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u   ; as XM17
XM19 mn lpb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u   ; mirror of XM15
XM20 outn outp mn vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u   ; mirror of XM16
XM21 outn lpb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u   ; mirror of XM17
XM22 outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u   ; mirror of XM18

* WIRE LOADS
Xw1 lp vss cparasitic c=3f
Xw2 ln vss cparasitic c=3f
Xw3 sp vss cparasitic c=2f
Xw4 sn vss cparasitic c=2f
Xw5 tail vss cparasitic c=3f
Xw6 lpb vss cparasitic c=1f
Xw7 lnb vss cparasitic c=1f
Xw8 outp vss cparasitic c=2f
Xw9 outn vss cparasitic c=2f

.ends strongarm
