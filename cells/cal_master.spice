.subckt cal_master vdd vss tone vtn nbias pbias vcm pd det_rst share strobe zero store cmp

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

* STEP 0 DECODE
xmzp zerob zero vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; minimum inverter
xmzn zerob zero vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; minimum inverter
xmsbp storeb store vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; minimum inverter
xmsbn storeb store vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; minimum inverter
xmrp1 crm1 det_rst vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; NOR of det_rst and zero
xmrp2 clamprb zero crm1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; as xmrp1
xmrn1 clamprb det_rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; minimum pull-down
xmrn2 clamprb zero vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; minimum pull-down
xmrip clampr clamprb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; minimum inverter
xmrin clampr clamprb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; minimum inverter
xmqp1 czm1 det_rst vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; NOR of det_rst and zerob
xmqp2 clampzb zerob czm1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; as xmqp1
xmqn1 clampzb det_rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; minimum pull-down
xmqn2 clampzb zerob vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; minimum pull-down
xmqip clampz clampzb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; minimum inverter
xmqin clampz clampzb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; minimum inverter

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
xmrefsw reftop pd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; cuts the divider when down
xrreft reftop refgate vss rhigh w=0.5u l=400u  ; 1.3 Mohm, 0.65 of vdd with xrrefb
xrrefb refgate vss vss rhigh w=0.5u l=743u  ; 2.4 Mohm, sets the ratio with xrreft
xcrefg refgate vss cap_cmim w=25.7u l=25.7u  ; 1 pF, filters the divider
xmfol vdd refgate vref vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.7u pd=8.7u  ; follower, sinks the dump through its bias
xmfolb vref nbl vss vss sg13_lv_nmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; 2 uA
xcref vref vss cap_cmim w=36.5u l=36.5u  ; 2 pF, holds vref while the follower recovers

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
* Two copies with crossed inputs give the two phases. Each mirror output swings from vss to
* about 0.8 V, which a common-source stage with a current-source load turns into a full logic
* level.
xmt2a src2a pbl vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; 1 uA
xma2a mir2a first_n src2a vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; switches fully on 0.2 V of drive
xmb2a out2a first_p src2a vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; matches xma2a
xmm2a mir2a mir2a vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; mirror diode
xmo2a out2a mir2a vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; matches xmm2a
xmt2b src2b pbl vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; as xmt2a
xma2b mir2b first_p src2b vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; as xma2a, inputs crossed
xmb2b out2b first_n src2b vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; as xmb2a
xmm2b mir2b mir2b vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; as xmm2a
xmo2b out2b mir2b vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; as xmo2a

* LOGIC LEVELS
xmcsa lev_a out2a vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; sinks several uA at 0.8 V of gate drive
xmlda lev_a pbl vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; 0.5 uA load
xmpda lev_a pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; holds the inverters at a rail while down
xmcsb lev_b out2b vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; as xmcsa
xmldb lev_b pbl vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; as xmlda
xmpdb lev_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; as xmpda
xmi1pa lev_ab lev_a vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; minimum inverter
xmi1na lev_ab lev_a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u  ; minimum inverter
xmi2pa sq_p lev_ab vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; 3 kohm against the 200 kohm divider
xmi2na sq_p lev_ab vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; matches the pull-up
xmi1pb lev_bb lev_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; as xmi1pa
xmi1nb lev_bb lev_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u  ; as xmi1na
xmi2pb sq_n lev_bb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; as xmi2pa
xmi2nb sq_n lev_bb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; as xmi2na

* DIVIDER
* One balanced string between the two logic levels. The replica taps sit 1% of the supply
* apart and the comparison taps 6.6 times that, so the lock is set by the ratio of the inner
* legs alone and follows neither vdd nor the resistor corner. Both inner legs are wide for
* matching.
xrd1p sq_p tap_p vss rhigh w=1u l=131u  ; 194 kohm, sets the current, 2.9 uA
xrd2p tap_p in_p vss rhigh w=6u l=48.9u  ; 11.3 kohm, sets the lock with xrd3p
xrd3p in_p mid vss rhigh w=14u l=20.5u  ; 2 kohm, 12 mV into the replica
xrd3n mid in_n vss rhigh w=14u l=20.5u  ; matches xrd3p
xrd2n in_n tap_n vss rhigh w=6u l=48.9u  ; matches xrd2p
xrd1n tap_n sq_n vss rhigh w=1u l=131u  ; matches xrd1p
* The taps are slowed to about 200 ns, so the detectors see plateaus and not the edges of the
* logic levels. The caps also hold the taps' common mode while both logic levels are low for
* a moment at each edge.
xctp tap_p vss cap_cmim w=36.5u l=36.5u  ; 2 pF, settles within 0.01% in half a tone period
xctn tap_n vss cap_cmim w=36.5u l=36.5u  ; matches xctp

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
* The clamp loads the replica with the whole coupling capacitor but the released node only
* with its series value, and that step leaves a phase-dependent offset on the triangle, so
* the coupling is kept within a few times the detector's own input capacitance.
xccsp tap_p cs_p cap_cmim w=10u l=10u  ; 150 fF, coupling ratio near 0.6
xccsn tap_n cs_n cap_cmim w=10u l=10u  ; matches xccsp
xcczp tap_p cz_p cap_cmim w=10u l=10u  ; matches xccsp, square for the replica side in step 0
xcczn tap_n cz_n cap_cmim w=10u l=10u  ; matches xccsp
xccrp rep_p cr_p cap_cmim w=10u l=10u  ; matches xccsp
xccrn rep_n cr_n cap_cmim w=10u l=10u  ; matches xccsp
* Each clamp is 0.5 um long, so its off leakage does not bleed the coupled swing at 85 C.
* The replica's coupled nodes stay clamped while zero is high, so the replica sees the same
* load through step 0 as in every reset.
xmcsp cs_p det_rst vref vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u  ; clamp, same on all six nodes
xmcsn cs_n det_rst vref vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u  ; matches xmcsp
xmczp cz_p clampz vref vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u  ; matches xmcsp
xmczn cz_n clampz vref vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u  ; matches xmcsp
xmcrp cr_p clampr vref vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u  ; matches xmcsp
xmcrn cr_n clampr vref vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u  ; matches xmcsp

* INPUT SELECTION
* Every detector input has one pass gate on and one off, so all four see the same load.
xmsrnp cr_p zerob dr_p vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; replica in steps 1 to 6
xmsrpp cr_p zero dr_p vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; PMOS half
xmsznp cz_p zero dr_p vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; square in step 0
xmszpp cz_p zerob dr_p vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; PMOS half
xmsrnn cr_n zerob dr_n vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; as xmsrnp
xmsrpn cr_n zero dr_n vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; as xmsrpp
xmsznn cz_n zero dr_n vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; as xmsznp
xmszpn cz_n zerob dr_n vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; as xmszpp
xmssnp cs_p vdd ds_p vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; always on
xmsspp cs_p vss ds_p vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; always on
xmsdnp vref vss ds_p vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; always off
xmsdpp vref vdd ds_p vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; always off
xmssnn cs_n vdd ds_n vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; as xmssnp
xmsspn cs_n vss ds_n vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; as xmsspp
xmsdnn vref vss ds_n vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; as xmsdnp
xmsdpn vref vdd ds_n vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; as xmsdpp

* PEAK DETECTORS
xdsp vdd vss ds_p hs_p hs_p vref nbl det_rst pdb parkb peakdet
xdsn vdd vss ds_n hs_n hs_n vref nbl det_rst pdb parkb peakdet
xdrp vdd vss dr_p hr_p hr_p vref nbl det_rst pdb parkb peakdet
xdrn vdd vss dr_n hr_n hr_n vref nbl det_rst pdb parkb peakdet

* SHARING
xmshb shareb share vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; minimum inverter
xmshbn shareb share vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; minimum inverter
xmshs hs_p share hs_n vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; same switch on both pairs, long enough not to leak
xmshsp hs_p shareb hs_n vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; PMOS half
xmshr hr_p share hr_n vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; matches xmshs
xmshrp hr_p shareb hr_n vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; matches xmshsp

* PREAMPLIFIER AND OFFSET STORAGE
* The first stage's output is stored between the stages while store is high, so in steps 1
* to 6 the second stage sees only the change of the held difference since step 0. The
* comparator sits on the second stage's resistive outputs, because its kickback left a
* signal-dependent charge of several mV on floating storage nodes at every strobe.
xamp1 vdd vss hr_p hr_n hs_p hs_n amp1_p amp1_n pbl holdamp
xcstp amp1_p st_p cap_cmim w=18.2u l=18.2u  ; 0.5 pF, kT/C of 0.13 mV across the pair, about a tenth of a code
xcstn amp1_n st_n cap_cmim w=18.2u l=18.2u  ; matches xcstp
xmstnp st_p store vref vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u  ; pass gate, long so it does not leak at 85 C
xmstpp st_p storeb vref vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u  ; PMOS half, its charge offsets the NMOS
xmstnn st_n store vref vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u  ; matches xmstnp
xmstpn st_n storeb vref vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u  ; matches xmstpp
xamp2 vdd vss st_p st_p st_n st_n cmp_p cmp_n pbl holdamp
xckp cmp_p vss cap_cmim w=18.2u l=18.2u  ; 0.5 pF, takes the comparator's kickback
xckn cmp_n vss cap_cmim w=18.2u l=18.2u  ; matches xckp

* COMPARATOR
* It is clocked while pd is high, because a NAND latch left at mid-rail draws 14 uA.
xmstp strobeb strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; minimum inverter
xmstn strobeb strobe vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; minimum inverter
xmckp1 clock strobeb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; NAND of strobeb and pdb, strobe or pd
xmckp2 clock pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; as xmckp1
xmckn1 clock strobeb ckm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; series pull-down doubled
xmckn2 ckm pdb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; as xmckn1
xcmp vdd vss clock cmp_p cmp_n dec_p dec_n strongarm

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
xw13 vtl vss cparasitic c=20f
xw14 first_p vss cparasitic c=5f
xw15 first_n vss cparasitic c=5f
xw21 tap_p vss cparasitic c=5f
xw22 tap_n vss cparasitic c=5f
xw23 cz_p vss cparasitic c=5f
xw24 cz_n vss cparasitic c=5f
xw25 dr_p vss cparasitic c=5f
xw26 dr_n vss cparasitic c=5f
xw27 ds_p vss cparasitic c=5f
xw28 ds_n vss cparasitic c=5f
xw29 amp1_p vss cparasitic c=5f
xw30 amp1_n vss cparasitic c=5f
xw31 st_p vss cparasitic c=5f
xw32 st_n vss cparasitic c=5f
xw33 cmp_p vss cparasitic c=10f
xw34 cmp_n vss cparasitic c=10f
xw35 lev_a vss cparasitic c=3f
xw36 lev_b vss cparasitic c=3f
xw16 cs_p vss cparasitic c=5f
xw17 cs_n vss cparasitic c=5f
xw18 cr_p vss cparasitic c=5f
xw19 cr_n vss cparasitic c=5f

.ends cal_master
