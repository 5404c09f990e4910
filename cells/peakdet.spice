.subckt peakdet vdd vss in fb hold vref nbias rst off offb

* INPUT PAIR
xm1 d1 in tail vss sg13_lv_nmos w=40u l=1.25u as=13.6p ad=13.6p ps=80.7u pd=80.7u  ; 50 um2 for offset, deep weak inversion at 1 uA
xm2 d2 fb tail vss sg13_lv_nmos w=40u l=1.25u as=13.6p ad=13.6p ps=80.7u pd=80.7u  ; matches xm1
xmt tail nbias tailsw vss sg13_lv_nmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; 2 uA, two copies of the bias diode
xmts tailsw offb vss vss sg13_lv_nmos w=4u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; cuts the tail while off

* LOAD DIODES AND MIRRORS
xmp1 d1 d1 vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.7u pd=8.7u  ; 8 um2, mirror pole well above the loop crossover
xmp2 d2 d2 vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.7u pd=8.7u  ; matches xmp1
xmp3 out d1 vdd vdd sg13_lv_pmos w=4u l=2u m=2 as=1.36p ad=1.36p ps=8.7u pd=8.7u  ; sources twice the input side current
xmp4 n3 d2 vdd vdd sg13_lv_pmos w=4u l=2u m=2 as=1.36p ad=1.36p ps=8.7u pd=8.7u  ; matches xmp3
xmn3 n3 n3 vss vss sg13_lv_nmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; sink diode
xmn4 out n3 vss vss sg13_lv_nmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; sinks the feedback side current

* CHARGING DEVICE
* The diode passes the amplifier current into the hold node only while the output sits one
* Vgs above it, so the amplifier current itself charges the hold capacitor and the loop keeps
* a single integrator.
xmr out out hold vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; long channel keeps reverse leakage near pA

* HOLD AND RESET
xch hold vss cap_cmim w=25.7u l=25.7u  ; 1 pF, sets the loop crossover with the amplifier gm
xmrst hold rst vref vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; settles 1 pF to 0.1 mV within the reset
xmoff out off vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; parks the output low so the diode stays off

* WIRE LOADS
xw1 in vss cparasitic c=5f
xw2 hold vss cparasitic c=10f
xw3 out vss cparasitic c=3f
xw4 d1 vss cparasitic c=2f
xw5 d2 vss cparasitic c=2f
xw6 n3 vss cparasitic c=2f
xw7 tail vss cparasitic c=2f

.ends peakdet
