.subckt cal_master vdd vss tone vtn nbias pbias vcm pd det_rst share strobe cmp

* CONTROL DECODE
xmpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; minimum inverter
xmpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; minimum inverter
* The detector amplifiers stay biased unless pd is high, and their outputs are parked while
* any of det_rst, share and pd is high. Switching the tails at share would kick the coupled
* inputs, and through the coupling capacitors the replica outputs.
xmpkp1 pkm1 share vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u  ; three-input NOR, series pull-up tripled
xmpkp2 pkm2 det_rst pkm1 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u  ; as xmpkp1
xmpkp3 parkb pd pkm2 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u  ; as xmpkp1
xmpkn1 parkb share vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; minimum pull-down
xmpkn2 parkb det_rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; minimum pull-down
xmpkn3 parkb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; minimum pull-down

* LOCAL BIAS LINES
* Every bias line enters through a pass gate and is clamped to its off rail while pd is high,
* which also cuts the replica tails from the shared vtn line.
xmpbn pbias pdb pbl vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; pass gate, carries no DC current
xmpbp pbias pd pbl vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; PMOS half of the pass gate
xmpbc pbl pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; clamp to vdd when down
xmnbn nbias pdb nbl vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; pass gate
xmnbc nbl pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; clamp to vss when down
xmvtn vtn pdb vtl vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; pass gate, charges five ota gate loads quickly
xmvtp vtn pd vtl vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; PMOS half of the pass gate
xmvtc vtl pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; clamp to vss when down

* RESET LEVEL
* A follower holds vref, because the hold capacitors dump about 200 fC into it at every reset.
* The replica clamps return to vref through 5 Mohm, so during the reset their common node
* carries the replica's common-mode ripple and each release starts from the same point of it.
xmrefsw reftop pd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; cuts the divider when down
xrreft reftop refgate vss rhigh w=0.5u l=400u  ; 1.3 Mohm, 0.65 of vdd with xrrefb
xrrefb refgate vss vss rhigh w=0.5u l=743u  ; 2.4 Mohm, sets the ratio with xrreft
xcrefg refgate vss cap_cmim w=25.7u l=25.7u  ; 1 pF, filters the divider
xmfol vdd refgate vref vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.7u pd=8.7u  ; follower, sinks the dump through its bias
xmfolb vref nbl vss vss sg13_lv_nmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; 2 uA
xcref vref vss cap_cmim w=36.5u l=36.5u  ; 2 pF, holds vref while the follower recovers
xrrepl vref vref_r vss rhigh w=0.5u l=1550u  ; 5 Mohm, passes the 500 kHz ripple

* LIMITER FIRST STAGE
* The tone is compared with its own mean, 50 mV, taken through a 10 us low-pass. A level made
* from iref through rhigh falls to 28 mV at fast_hot, where the weaker drive left the second
* stage 24% short of switching and the plateaus asymmetric.
xrlevel tone level vss rhigh w=0.5u l=1550u  ; 5 Mohm, draws 0.2% of the tone through the 10 kohm source
xclevel level vss cap_cmim w=36.5u l=36.5u  ; 2 pF, ripple of 5 mV either way, the same on both edges
xmt1 src1 pbl vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; 0.5 uA
xma1 first_n tone src1 vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; weak inversion, 8 um2
xmb1 first_p level src1 vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; matches xma1
xrl1p first_p vss vss rhigh w=0.5u l=237u  ; 770 kohm, 0.38 V at full switch
xrl1n first_n vss vss rhigh w=0.5u l=237u  ; matches xrl1p

* LIMITER SECOND STAGE
* Loads return to a common node that carries the whole tail current, so both plateaus sit
* near 0.4 V, inside the replica input range, and the divider needs no level shift.
xmt2 src2 pbl vdd vdd sg13_lv_pmos w=8u l=4u m=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; 2 uA, long channel so both states draw the same current
xma2 sq_p first_n src2 vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; switches fully on 0.2 V of drive
xmb2 sq_n first_p src2 vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; matches xma2
xrl2p sq_p common vss rhigh w=0.5u l=14u  ; 45 kohm, 90 mV plateaus
xrl2n sq_n common vss rhigh w=0.5u l=14u  ; matches xrl2p
xrcom common vss vss rhigh w=0.5u l=51u  ; 165 kohm, carries 2 uA

* DIVIDER
xrd1p sq_p in_p vss rhigh w=0.5u l=56u  ; 182 kohm, about 12 mV into the replica
xrd2p in_p mid vss rhigh w=0.5u l=9.7u  ; 31 kohm, sets the division ratio
xrd2n mid in_n vss rhigh w=0.5u l=9.7u  ; matches xrd2p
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
* attenuation into the detector inputs. The clamp loads the replica with the whole coupling
* capacitor but the released node only with its series value, and that step in C_r leaves a
* phase-dependent DC offset on the triangle, so the coupling is kept within a few times the
* detector's own input capacitance.
xccsp sq_p cs_p cap_cmim w=10u l=10u  ; 150 fF, small against C_r because the reset clamp loads the replica with it
xccsn sq_n cs_n cap_cmim w=10u l=10u  ; matches xccsp
xccrp rep_p cr_p cap_cmim w=10u l=10u  ; matches xccsp
xccrn rep_n cr_n cap_cmim w=10u l=10u  ; matches xccsp
* Each clamp is 0.5 um long, so its off leakage does not bleed the coupled swing at 85 C.
xmcsp cs_p det_rst vref vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u  ; clamp, same on all four nodes
xmcsn cs_n det_rst vref vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u  ; matches xmcsp
xmcrp cr_p det_rst vref_r vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u  ; matches xmcsp
xmcrn cr_n det_rst vref_r vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u  ; matches xmcsp

* PEAK DETECTORS
xdsp vdd vss cs_p hs_p hs_p vref nbl det_rst pdb parkb peakdet
xdsn vdd vss cs_n hs_n hs_n vref nbl det_rst pdb parkb peakdet
xdrp vdd vss cr_p hr_p hr_p vref nbl det_rst pdb parkb peakdet
xdrn vdd vss cr_n hr_n hr_n vref nbl det_rst pdb parkb peakdet

* SHARING
xmshs hs_p share hs_n vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; same switch on both pairs, long enough not to leak
xmshr hr_p share hr_n vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; matches xmshs

* COMPARATOR
* The idle copy gives hs_n and hr_n the same gate load that the comparator puts on hs_p and
* hr_p. Without it the shared voltage is weighted toward the p side by about 1 mV. Both are
* clocked while pd is high, because a NAND latch left at mid-rail draws 14 uA.
xmstp strobeb strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; minimum inverter
xmstn strobeb strobe vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; minimum inverter
xmckp1 clock strobeb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; NAND of strobeb and pdb, strobe or pd
xmckp2 clock pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; as xmckp1
xmckn1 clock strobeb ckm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; series pull-down doubled
xmckn2 ckm pdb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; as xmckn1
xcmp vdd vss clock hr_p hs_p dec_p dec_n strongarm
xcmpdummy vdd vss pd hr_n hs_n idle_p idle_n strongarm

* OUTPUT
* cmp is the NOR of the losing output and pd, so it is low while the master is down.
xmcp1 cmpm dec_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; series pull-up doubled
xmcp2 cmp pd cmpm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; as xmcp1
xmcn1 cmp dec_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; minimum pull-down
xmcn2 cmp pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; minimum pull-down
* A copy of the NOR loads dec_p, so the latch stays balanced. It also holds no current while
* pd is high, even if the latch sits at mid-rail after power-up.
xmcdp1 sparem dec_p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; same gate load as xmcp1
xmcdp2 spare pd sparem vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; as xmcp2
xmcdn1 spare dec_p vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; as xmcn1
xmcdn2 spare pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; as xmcn2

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
xw20 vref_r vss cparasitic c=5f
xw13 vtl vss cparasitic c=20f
xw14 first_p vss cparasitic c=5f
xw15 first_n vss cparasitic c=5f
xw16 cs_p vss cparasitic c=5f
xw17 cs_n vss cparasitic c=5f
xw18 cr_p vss cparasitic c=5f
xw19 cr_n vss cparasitic c=5f

.ends cal_master
