.subckt peakdet vdd vss in fb hold vref nbias rst offb parkb

* INPUT PAIR
* Small devices keep the coupled node's capacitance low, since the offset is stored in step 0.
xm1 d1 in tail vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; 4 um2, coupling ratio near 0.8
xm2 d2 fb tail vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; matches xm1
xmt tail nbias tailsw vss sg13_lv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u  ; 8 uA, eight bias units
xmts tailsw offb vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; cuts every branch while off

* LOAD DIODES
xmp1 d1 d1 vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; long, little drain dependence in the copies
xmp2 d2 d2 vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; matches xmp1

* OUTPUT COPIES
xmp3 out d2 vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; sources the feedback side current
xmp4 s5 d1 vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; matches xmp3
xmp4c n3 pcas s5 vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; cascode, weak inversion
xmn3 s6 n3 vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; mirror diode
xmn3c n3 ncas s6 vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; holds xmn3 at xmn4's drain voltage
xmn4 s4 n3 vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; sinks the input side current
xmn4c out ncas s4 vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; matches xmn3c

* CASCODE BIAS
xmpcb pcas pcas pcb vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; stacked diode, about 0.8 V below vdd
xmpcd pcb pcb vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.7u pd=8.7u  ; 1 uA diode
xmpcs pcas nbias tailsw vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; 1 uA
xmncs ncas pcb vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.7u pd=8.7u  ; 1 uA copy of xmpcd
xmncb ncas ncas ncbs vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; stacked diode
xmncd ncbs ncbs vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; matches the bias unit

* RECTIFIER
* Long and narrow, so each e-fold of decaying current leaves little charge on the hold.
xmd out out vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.06p ad=0.06p ps=1.1u pd=1.1u  ; 0.6 um2 of gate on the output node
xmc hold out vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.06p ad=0.06p ps=1.1u pd=1.1u  ; 1:1 copy into the hold
xmcut out pcb vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; 125 nA pull-up, a fixed offset

* HOLD AND RESET
* The reset line's falling edge pulls the hold below the clamp level, so the loop closes at once
* on release instead of leaving a pedestal above a flat input.
xch hold vss cap_cmim w=51.6u l=51.6u  ; 4 pF, halves the creep of 2 pF
xckick rst hold cap_cmim w=6.5u l=6.5u  ; about 64 fF, 10 to 20 mV below vref
xmrst hold rst vref vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; settles 4 pF within the reset
xmpark out parkb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; parks the output at vdd

.ends peakdet
