.subckt peakdet vdd vss in fb hold vref nbias rst offb parkb

* INPUT PAIR
xm1 d1 in tail vss sg13_lv_nmos w=40u l=1.25u as=13.6p ad=13.6p ps=80.7u pd=80.7u  ; 50 um2 for offset, deep weak inversion at 1 uA
xm2 d2 fb tail vss sg13_lv_nmos w=40u l=1.25u as=13.6p ad=13.6p ps=80.7u pd=80.7u  ; matches xm1
xmt tail nbias tailsw vss sg13_lv_nmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; 2 uA, two copies of the bias diode
xmts tailsw offb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.7u pd=8.7u  ; cuts the tail while off

* LOAD DIODES AND MIRRORS
xmp1 d1 d1 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; 2 um2, keeps the mirror poles far above the crossover
xmp2 d2 d2 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; matches xmp1
xmp3 out d2 vdd vdd sg13_lv_pmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; sources twice the feedback side current
xmp4 n3 d1 vdd vdd sg13_lv_pmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; matches xmp3
xmn3 n3 n3 vss vss sg13_lv_nmos w=2u l=4u m=2 as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; long channel, so its copy runs at the output voltage with little error
xmn4 out n3 vss vss sg13_lv_nmos w=2u l=4u m=2 as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; sinks twice the input side current

* CHARGING DEVICE
* Only the excess of the sink over the source leaves the output node, through the diode, and
* its copy charges the hold capacitor. The amplifier current itself then sets the charge rate,
* so the loop keeps a single integrator. With the input below the hold the output rises to
* vdd and the copy is off, and a PMOS is used because an NMOS at zero Vgs leaks nA at 85 C.
xmd out out vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; rectifying diode
xmc hold out vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; 1:1 copy, small gate keeps the output pole high

* HOLD AND RESET
* The amplifier stays biased through the reset with only its output parked, because switching
* its tail on at the release would kick the coupled input by tens of mV.
xch hold vss cap_cmim w=25.7u l=25.7u  ; 1 pF, sets the loop crossover with the amplifier gm
xmrst hold rst vref vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; settles 1 pF within the reset, long so it does not leak at 85 C
xmpark out parkb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; parks the output at vdd so the copy stays off

* WIRE LOADS
xw1 in vss cparasitic c=5f
xw2 hold vss cparasitic c=10f
xw3 out vss cparasitic c=3f
xw4 d1 vss cparasitic c=2f
xw5 d2 vss cparasitic c=2f
xw6 n3 vss cparasitic c=2f
xw7 tail vss cparasitic c=2f

.ends peakdet
