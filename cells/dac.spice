.subckt dac vdd vss pbias b0 b1 b2 b3 b4 b5 vtn

* SHARED SOURCE STACK
* Every unit sits below one common stack, and each bit steers its current either to vtn or to
* vss, so the stack always carries 115 units and the split is set by m alone.
xmtop1 stack1 pbias vdd vdd sg13_lv_pmos w=1u l=2u m=16 as=0.5p ad=0.5p ps=3u pd=3u  ; 4 in series set 115 units near 9 nA each from pbias
xmtop2 stack2 pbias stack1 vdd sg13_lv_pmos w=1u l=2u m=16 as=0.5p ad=0.5p ps=3u pd=3u
xmtop3 stack3 pbias stack2 vdd sg13_lv_pmos w=1u l=2u m=16 as=0.5p ad=0.5p ps=3u pd=3u
xmtop4 common pbias stack3 vdd sg13_lv_pmos w=1u l=2u m=16 as=0.5p ad=0.5p ps=3u pd=3u

* BASE
xmbase_1 base_1 pbias common vdd sg13_lv_pmos w=1u l=2u m=52 as=0.5p ad=0.5p ps=3u pd=3u  ; 52 units, always on, 6 um2 a unit for under 2% mismatch
xmbase_2 base_2 pbias base_1 vdd sg13_lv_pmos w=1u l=2u m=52 as=0.5p ad=0.5p ps=3u pd=3u
xmbase_3 vtn pbias base_2 vdd sg13_lv_pmos w=1u l=2u m=52 as=0.5p ad=0.5p ps=3u pd=3u

* BIT 0
xmbit0_1 bit0_1 pbias common vdd sg13_lv_pmos w=1u l=2u m=1 as=0.5p ad=0.5p ps=3u pd=3u  ; 1 unit
xmbit0_2 bit0_2 pbias bit0_1 vdd sg13_lv_pmos w=1u l=2u m=1 as=0.5p ad=0.5p ps=3u pd=3u
xmbit0_3 dbit0 pbias bit0_2 vdd sg13_lv_pmos w=1u l=2u m=1 as=0.5p ad=0.5p ps=3u pd=3u
xmon0 dbit0 b0 vtn vss sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; shortest channel leaks least in this kit, 0.2 nA off at fast_hot
xmoff0 dbit0 bn0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; dump path keeps the stack current constant

* BIT 1
xmbit1_1 bit1_1 pbias common vdd sg13_lv_pmos w=1u l=2u m=2 as=0.5p ad=0.5p ps=3u pd=3u  ; 2 units
xmbit1_2 bit1_2 pbias bit1_1 vdd sg13_lv_pmos w=1u l=2u m=2 as=0.5p ad=0.5p ps=3u pd=3u
xmbit1_3 dbit1 pbias bit1_2 vdd sg13_lv_pmos w=1u l=2u m=2 as=0.5p ad=0.5p ps=3u pd=3u
xmon1 dbit1 b1 vtn vss sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmoff1 dbit1 bn1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* BIT 2
xmbit2_1 bit2_1 pbias common vdd sg13_lv_pmos w=1u l=2u m=4 as=0.5p ad=0.5p ps=3u pd=3u  ; 4 units
xmbit2_2 bit2_2 pbias bit2_1 vdd sg13_lv_pmos w=1u l=2u m=4 as=0.5p ad=0.5p ps=3u pd=3u
xmbit2_3 dbit2 pbias bit2_2 vdd sg13_lv_pmos w=1u l=2u m=4 as=0.5p ad=0.5p ps=3u pd=3u
xmon2 dbit2 b2 vtn vss sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmoff2 dbit2 bn2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* BIT 3
xmbit3_1 bit3_1 pbias common vdd sg13_lv_pmos w=1u l=2u m=8 as=0.5p ad=0.5p ps=3u pd=3u  ; 8 units
xmbit3_2 bit3_2 pbias bit3_1 vdd sg13_lv_pmos w=1u l=2u m=8 as=0.5p ad=0.5p ps=3u pd=3u
xmbit3_3 dbit3 pbias bit3_2 vdd sg13_lv_pmos w=1u l=2u m=8 as=0.5p ad=0.5p ps=3u pd=3u
xmon3 dbit3 b3 vtn vss sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmoff3 dbit3 bn3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* BIT 4
xmbit4_1 bit4_1 pbias common vdd sg13_lv_pmos w=1u l=2u m=16 as=0.5p ad=0.5p ps=3u pd=3u  ; 16 units
xmbit4_2 bit4_2 pbias bit4_1 vdd sg13_lv_pmos w=1u l=2u m=16 as=0.5p ad=0.5p ps=3u pd=3u
xmbit4_3 dbit4 pbias bit4_2 vdd sg13_lv_pmos w=1u l=2u m=16 as=0.5p ad=0.5p ps=3u pd=3u
xmon4 dbit4 b4 vtn vss sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmoff4 dbit4 bn4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* BIT 5
xmbit5_1 bit5_1 pbias common vdd sg13_lv_pmos w=1u l=2u m=32 as=0.5p ad=0.5p ps=3u pd=3u  ; 32 units
xmbit5_2 bit5_2 pbias bit5_1 vdd sg13_lv_pmos w=1u l=2u m=32 as=0.5p ad=0.5p ps=3u pd=3u
xmbit5_3 dbit5 pbias bit5_2 vdd sg13_lv_pmos w=1u l=2u m=32 as=0.5p ad=0.5p ps=3u pd=3u
xmon5 dbit5 b5 vtn vss sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmoff5 dbit5 bn5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* BIT INVERTERS
xmip0 bn0 b0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u  ; minimum inverter, drives one switch gate
xmin0 bn0 b0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
xmip1 bn1 b1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmin1 bn1 b1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
xmip2 bn2 b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmin2 bn2 b2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
xmip3 bn3 b3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmin3 bn3 b3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
xmip4 bn4 b4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmin4 bn4 b4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
xmip5 bn5 b5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmin5 bn5 b5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u

* OUTPUT DIODE
* Each unit has the same wide top device as an ota tail, so diode and tails keep equal drain
* voltages while vtn and the tail nodes move apart with the code.
xmdiode diodem vtn vss vss sg13_lv_nmos w=2u l=20u m=6 as=1p ad=1p ps=5u pd=5u  ; 6 vtn units, so an ota tail carries 1/6
xmdiodec vtn vtn diodem vss sg13_lv_nmos w=16u l=2u m=6 as=8p ad=8p ps=33u pd=33u  ; matches the tail self-cascode

* WIRE LOADS
xw1 vtn vss cparasitic c=50f
xw2 pbias vss cparasitic c=10f
xw3 common vss cparasitic c=10f

.ends dac
