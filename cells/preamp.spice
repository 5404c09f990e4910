.subckt preamp vdd vss inp inn outp outn nbias

* INPUT BIAS REFERENCES
* The first stage sits lower than the second to leave its drains room for a 450k load at slow_cold.
XRreftop vdd ref2 vss rhigh w=0.5u l=2084.6u           $ 6.75M, 0.09 uA divider
XRrefmid ref2 ref1 vss rhigh w=0.5u l=333.5u           $ 1.08M
XRrefbot ref1 vss vss rhigh w=0.5u l=1751u             $ 5.67M
XCref2 ref2 vss cap_cmim w=25.7u l=25.7u               $ 1 pF, ref2 at 0.5 vdd
XCref1 ref1 vss cap_cmim w=25.7u l=25.7u               $ 1 pF, ref1 at 0.42 vdd

* FIRST COUPLING
* Every 8M bias resistor is drawn as four 2M pieces so that its body capacitance is spread along it.
XC1p g1p inp cap_cmim w=44.5u l=44.5u                  $ 3 pF, 7 kHz with 8M
XC1n g1n inn cap_cmim w=44.5u l=44.5u
XR1p1 g1p r1p1 vss rhigh w=0.5u l=617.7u               $ 2M piece
XR1p2 r1p1 r1p2 vss rhigh w=0.5u l=617.7u
XR1p3 r1p2 r1p3 vss rhigh w=0.5u l=617.7u
XR1p4 r1p3 ref1 vss rhigh w=0.5u l=617.7u
XR1n1 g1n r1n1 vss rhigh w=0.5u l=617.7u
XR1n2 r1n1 r1n2 vss rhigh w=0.5u l=617.7u
XR1n3 r1n2 r1n3 vss rhigh w=0.5u l=617.7u
XR1n4 r1n3 ref1 vss rhigh w=0.5u l=617.7u

* FIRST STAGE
XM1p o1n g1p s1 vss sg13_lv_nmos w=24u l=1u as=8.16p ad=8.16p ps=48.68u pd=48.68u    $ weak inversion at 1 uA, L=1u keeps ro well above the load
XM1n o1p g1n s1 vss sg13_lv_nmos w=24u l=1u as=8.16p ad=8.16p ps=48.68u pd=48.68u
XM1tail s1 nbias vss vss sg13_lv_nmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2 uA as two bias units, sets the first pole near 5 MHz
XRL1p vdd o1p vss rhigh w=0.5u l=135.9u                $ 440k, stage gain near 9
XRL1n vdd o1n vss rhigh w=0.5u l=135.9u

* SECOND COUPLING
XC2p g2p o1p cap_cmim w=44.5u l=44.5u                  $ 3 pF
XC2n g2n o1n cap_cmim w=44.5u l=44.5u
XR2p1 g2p r2p1 vss rhigh w=0.5u l=617.7u
XR2p2 r2p1 r2p2 vss rhigh w=0.5u l=617.7u
XR2p3 r2p2 r2p3 vss rhigh w=0.5u l=617.7u
XR2p4 r2p3 ref2 vss rhigh w=0.5u l=617.7u
XR2n1 g2n r2n1 vss rhigh w=0.5u l=617.7u
XR2n2 r2n1 r2n2 vss rhigh w=0.5u l=617.7u
XR2n3 r2n2 r2n3 vss rhigh w=0.5u l=617.7u
XR2n4 r2n3 ref2 vss rhigh w=0.5u l=617.7u

* SECOND STAGE
* Each output is a divider to both rails, so its common mode follows vdd by a fixed ratio
* and only the small tail drop depends on the rhigh corner.
XM2p outn g2p s2 vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u     $ weak inversion at 0.25 uA
XM2n outp g2n s2 vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2tail s2 nbias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 0.5 uA, sets the limited swing
XRupp vdd outp vss rhigh w=0.5u l=201.1u               $ 651k
XRupn vdd outn vss rhigh w=0.5u l=201.1u
XRdownp outp vss vss rhigh w=0.5u l=404.6u             $ 1.31M, ratio 0.668 with 435k seen from the output
XRdownn outn vss vss rhigh w=0.5u l=404.6u

* WIRE LOADS
Xw1 inp vss cparasitic c=20f
Xw2 inn vss cparasitic c=20f
Xw3 o1p vss cparasitic c=20f
Xw4 o1n vss cparasitic c=20f
Xw5 g1p vss cparasitic c=5f
Xw6 g1n vss cparasitic c=5f
Xw7 g2p vss cparasitic c=5f
Xw8 g2n vss cparasitic c=5f
Xw9 outp vss cparasitic c=10f
Xw10 outn vss cparasitic c=10f
Xw11 s1 vss cparasitic c=3f
Xw12 s2 vss cparasitic c=3f

.ends preamp
