.subckt ota vdd vss inp inn outp outn vtn vcm

* INPUT PAIR
* The pair is folded because its weak-inversion Vgs is under 0.1 V at fast_hot, which would
* leave no drain headroom if the drains sat at the output common mode.
xm1 foldn inp tail vss sg13_lv_nmos w=8u l=1u as=4p ad=4p ps=17u pd=17u  ; IC near 0.012 at code 63 at slow_cold
xm2 foldp inn tail vss sg13_lv_nmos w=8u l=1u as=4p ad=4p ps=17u pd=17u  ; matches xm1

* TAIL
* The wide top device holds the unit's drain near 0.1 V, as in the DAC diode. A plain unit
* gains 1.6% for each 50 mV on its drain, and the tail and diode drains move apart with the
* code, which cost 1.5% of tuning range at each end.
xmt tailm vtn vss vss sg13_lv_nmos w=2u l=20u as=1p ad=1p ps=5u pd=5u  ; one vtn unit, 40 um2 for tail matching
xmtc tail vtn tailm vss sg13_lv_nmos w=16u l=2u as=8p ad=8p ps=33u pd=33u  ; self-cascode, 80 times the unit's W/L

* PMOS LOADS
* Short gates keep the pcm pole well above the replica's common-mode crossover near 1.6 MHz.
* With 6 um gates that pole sat near the crossover and the replica loop kept 38 degrees.
xml1 foldp pcm vdd vdd sg13_lv_pmos w=1u l=3u m=2 as=0.5p ad=0.5p ps=3u pd=3u  ; carries pair and fold, twice xmd
xml2 foldn pcm vdd vdd sg13_lv_pmos w=1u l=3u m=2 as=0.5p ad=0.5p ps=3u pd=3u  ; matches xml1

* CASCODES
* Gates sit at vcm, so each cascode source rests one Vsg above the output and no extra bias
* line is needed.
xmc1 outp vcm foldp vdd sg13_lv_pmos w=8u l=0.5u as=4p ad=4p ps=17u pd=17u  ; weak inversion, loads keep 0.16 V at slow_cold
xmc2 outn vcm foldn vdd sg13_lv_pmos w=8u l=0.5u as=4p ad=4p ps=17u pd=17u  ; matches xmc1

* OUTPUT SINKS
xms1 outp vtn vss vss sg13_lv_nmos w=1u l=20u as=0.5p ad=0.5p ps=3u pd=3u  ; half a vtn unit, equal to the fold current
xms2 outn vtn vss vss sg13_lv_nmos w=1u l=20u as=0.5p ad=0.5p ps=3u pd=3u  ; matches xms1

* COMMON-MODE FEEDBACK
* Each output is compared with vcm in its own pair. The vcm-side drains feed the diode that
* sets the load gates, so a rising output common mode lowers the load current.
xmf1 vdd outp tcma vss sg13_lv_nmos w=4u l=1u as=2p ad=2p ps=9u pd=9u  ; weak inversion, as the main pair
xmf2 pcm vcm tcma vss sg13_lv_nmos w=4u l=1u as=2p ad=2p ps=9u pd=9u  ; matches xmf1
xmf3 vdd outn tcmb vss sg13_lv_nmos w=4u l=1u as=2p ad=2p ps=9u pd=9u  ; matches xmf1
xmf4 pcm vcm tcmb vss sg13_lv_nmos w=4u l=1u as=2p ad=2p ps=9u pd=9u  ; matches xmf1
xmta tcma vtn vss vss sg13_lv_nmos w=1u l=20u as=0.5p ad=0.5p ps=3u pd=3u  ; half a vtn unit
xmtb tcmb vtn vss vss sg13_lv_nmos w=1u l=20u as=0.5p ad=0.5p ps=3u pd=3u  ; half a vtn unit
xmd pcm pcm vdd vdd sg13_lv_pmos w=1u l=3u as=0.5p ad=0.5p ps=3u pd=3u  ; half of each load at half its current

* WIRE LOADS
xw1 outp vss cparasitic c=5f
xw2 outn vss cparasitic c=5f
xw3 foldp vss cparasitic c=2f
xw4 foldn vss cparasitic c=2f
xw5 tail vss cparasitic c=2f
xw6 pcm vss cparasitic c=3f

.ends ota
