.subckt holdamp vdd vss inpa inpb inna innb outp outn pbias

* INPUT PAIR
* A PMOS pair, because the held levels sit near 0.35 V at slow_cold. Each side is split into
* two halves with their own gates, so the two hold capacitors of a pair carry the same gate
* load and their shared average is not weighted toward one of them.
xm1a outn inpa tail vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u  ; half of a 40 um2 device, weak inversion at 2 uA
xm1b outn inpb tail vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u  ; matches xm1a
xm2a outp inna tail vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u  ; matches xm1a
xm2b outp innb tail vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u  ; matches xm1a
* The tail is off while pbias is clamped to vdd, and the loads then hold both outputs at vss.
xmt tail pbias vdd vdd sg13_lv_pmos w=4u l=2u m=4 as=1.36p ad=1.36p ps=8.7u pd=8.7u  ; 4 uA, four copies of the bias diode

* LOADS
xrlp outp vss vss rhigh w=1u l=155u  ; 220 kohm, gain near 12 with 0.44 V across it
xrln outn vss vss rhigh w=1u l=155u  ; matches xrlp

* WIRE LOADS
xw1 outp vss cparasitic c=5f
xw2 outn vss cparasitic c=5f
xw3 tail vss cparasitic c=3f

.ends holdamp
