.subckt cal_master vdd vss tone vtn nbias pbias vcm pd det_rst share strobe cmp

* CONTROL DECODE
xmpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; minimum inverter
xmpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xmorp1 orm share vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; NOR of share and pd, series pull-up doubled
xmorp2 offb pd orm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmorn1 offb share vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xmorn2 offb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xmoffp off offb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; minimum inverter
xmoffn off offb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u

* LOCAL BIAS LINES
* Every bias line enters through a pass gate and is clamped to its off rail while pd is high,
* which also cuts the replica tails from the shared vtn line.
xmpbn pbias pdb pbl vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; pass gate, carries no DC current
xmpbp pbias pd pbl vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmpbc pbl pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; clamp to vdd when down
xmnbn nbias pdb nbl vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; pass gate
xmnbc nbl pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; clamp to vss when down
xmvtn vtn pdb vtl vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; pass gate, charges five ota gate loads quickly
xmvtp vtn pd vtl vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmvtc vtl pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; clamp to vss when down

* RESET LEVEL
* The coupling nodes and hold capacitors all reset to this one node, so its exact value and
* its droop after a reset cancel between the two detector pairs.
xmrefsw reftop pd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; cuts the divider when down
xrreft reftop vref vss rhigh w=0.5u l=1010u  ; 3 Mohm, 0.4 of vdd with xrrefb
xrrefb vref vss vss rhigh w=0.5u l=673u  ; 2 Mohm
xcref vref vss cap_cmim w=51.5u l=51.5u  ; 4 pF, absorbs the reset charge of the holds

* LIMITER FIRST STAGE
* The tone is compared with 50 mV made by 0.25 uA through 200 kohm.
xmref level pbl vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; quarter of the pbias diode
xrlevel level vss vss rhigh w=0.5u l=67u  ; 200 kohm
xclevel level vss cap_cmim w=18.2u l=18.2u  ; 0.5 pF, holds the level against gate kick
xmt1 src1 pbl vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; 0.5 uA
xma1 first_n tone src1 vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; weak inversion, 8 um2
xmb1 first_p level src1 vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; matches xma1
xrl1p first_p vss vss rhigh w=0.5u l=237u  ; 700 kohm, 0.35 V at full switch
xrl1n first_n vss vss rhigh w=0.5u l=237u  ; matches xrl1p

* LIMITER SECOND STAGE
* Loads return to a common node that carries the whole tail current, so both plateaus sit
* near 0.3 V, inside the replica input range, and the divider needs no level shift.
xmt2 src2 pbl vdd vdd sg13_lv_pmos w=4u l=2u m=2 as=1.36p ad=1.36p ps=8.7u pd=8.7u  ; 2 uA, sets 15 ns edges on the outputs
xma2 sq_p first_n src2 vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; switches fully on 0.2 V of drive
xmb2 sq_n first_p src2 vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; matches xma2
xrl2p sq_p common vss rhigh w=0.5u l=17u  ; 50 kohm
xrl2n sq_n common vss rhigh w=0.5u l=17u  ; matches xrl2p
xrcom common vss vss rhigh w=0.5u l=51u  ; 150 kohm, carries 2 uA

* DIVIDER
xrd1p sq_p in_p vss rhigh w=0.5u l=56u  ; 164 kohm
xrd2p in_p mid vss rhigh w=0.5u l=7u  ; 20 kohm, sets the division ratio
xrd2n mid in_n vss rhigh w=0.5u l=7u  ; matches xrd2p
xrd1n in_n sq_n vss rhigh w=0.5u l=56u  ; matches xrd1p

* REPLICA INTEGRATOR
xr1 vdd vss in_p in_n rep_p rep_n vtl vcm ota
xr2 vdd vss in_p in_n rep_p rep_n vtl vcm ota
xr3 vdd vss in_p in_n rep_p rep_n vtl vcm ota
xr4 vdd vss in_p in_n rep_p rep_n vtl vcm ota
xr5 vdd vss in_p in_n rep_p rep_n vtl vcm ota
xcrp rep_p vss cap_cmim w=25.7u l=25.7u  ; 1 pF
xcrn rep_n vss cap_cmim w=25.7u l=25.7u  ; matches xcrp
xrhp rep_p hold_mid vss rhigh w=0.5u l=2160u  ; 6.4 Mohm, ten times the reactance of 1 pF at 250 kHz
xrhn hold_mid rep_n vss rhigh w=0.5u l=2160u  ; matches xrhp

* COUPLING
* The square is coupled exactly as the replica outputs are, so both pairs see the same
* attenuation into the detector inputs.
xccsp sq_p cs_p cap_cmim w=11.5u l=11.5u  ; 0.2 pF
xccsn sq_n cs_n cap_cmim w=11.5u l=11.5u
xccrp rep_p cr_p cap_cmim w=11.5u l=11.5u
xccrn rep_n cr_n cap_cmim w=11.5u l=11.5u
xmcsp cs_p det_rst vref vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; clamp, same size on all four nodes
xmcsn cs_n det_rst vref vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmcrp cr_p det_rst vref vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmcrn cr_n det_rst vref vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* PEAK DETECTORS
xdsp vdd vss cs_p hs_p hs_p vref nbl det_rst off offb peakdet
xdsn vdd vss cs_n hs_n hs_n vref nbl det_rst off offb peakdet
xdrp vdd vss cr_p hr_p hr_p vref nbl det_rst off offb peakdet
xdrn vdd vss cr_n hr_n hr_n vref nbl det_rst off offb peakdet

* SHARING
xmshs hs_p share hs_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; same switch on both pairs, so injection cancels
xmshr hr_p share hr_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* COMPARATOR
xcmp vdd vss strobe hr_p hs_p dec_p dec_n strongarm

* OUTPUT
* cmp is the NOR of the losing output and pd, so it is low while the master is down.
xmcp1 cmpm dec_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; series pull-up doubled
xmcp2 cmp pd cmpm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmcn1 cmp dec_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xmcn2 cmp pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u

* WIRE LOADS
xw1 tone vss cparasitic c=10f
xw2 sq_p vss cparasitic c=10f
xw3 sq_n vss cparasitic c=10f
xw4 in_p vss cparasitic c=10f
xw5 in_n vss cparasitic c=10f
xw6 rep_p vss cparasitic c=20f
xw7 rep_n vss cparasitic c=20f
xw8 hs_p vss cparasitic c=10f
xw9 hs_n vss cparasitic c=10f
xw10 hr_p vss cparasitic c=10f
xw11 hr_n vss cparasitic c=10f
xw12 vref vss cparasitic c=20f
xw13 vtl vss cparasitic c=20f
xw14 first_p vss cparasitic c=5f
xw15 first_n vss cparasitic c=5f
xw16 cs_p vss cparasitic c=5f
xw17 cs_n vss cparasitic c=5f
xw18 cr_p vss cparasitic c=5f
xw19 cr_n vss cparasitic c=5f

.ends cal_master
