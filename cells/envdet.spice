.subckt envdet vdd vss rf_in outp outn nbias

* RF INPUT
* The bottom plate of the coupling capacitor faces rf_in, which is the low-impedance node at 433 MHz.
XCin gate rf_in cap_cmim w=18.2u l=18.2u               $ 0.5 pF, keeps 93% of the pin swing on the gate
XRgate gate bias vss rhigh w=0.5u l=154u               $ 500k, negligible against the 10k tank at resonance
XRdummy dummy bias vss rhigh w=0.5u l=154u             $ matches the detector gate resistor
XCdummy dummy vss cap_cmim w=18.2u l=18.2u             $ 0.5 pF, the same gate impedance as XCin, so a bias step stays common mode

* DETECTOR AND DUMMY
XMdet outn gate tail vss sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u     $ weak inversion, gm/I near 30, short L for 433 MHz
XMdummy outp dummy tail vss sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ same device, no RF
XMtail tail nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ 1 uA, 0.5 uA a branch
XCtail tail vss cap_cmim w=14u l=14u                   $ 0.3 pF, grounds the common source at RF only

* LOADS AND ENVELOPE FILTER
XRloadn vdd outn vss rhigh w=0.5u l=123.5u             $ 400k, envelope gain against headroom
XRloadp vdd outp vss rhigh w=0.5u l=123.5u
XCfiltn outn vss cap_cmim w=14u l=14u                  $ 0.3 pF, pole near 1 MHz with the preamp input
XCfiltp outp vss cap_cmim w=14u l=14u

* GATE BIAS REPLICA
* Four load units at half the branch current drop twice the load voltage, so the detector
* drains sit 200 mV above the gates at every resistor corner.
XRbias1 vdd bias1 vss rhigh w=0.5u l=123.5u            $ four load units in series
XRbias2 bias1 bias2 vss rhigh w=0.5u l=123.5u
XRbias3 bias2 bias3 vss rhigh w=0.5u l=123.5u
XRbias4 bias3 bias vss rhigh w=0.5u l=123.5u
XMbias bias bias replica vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ half the detector device, same current density
XMreplica replica nbias vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 0.25 uA
XCbias bias vss cap_cmim w=18.2u l=18.2u               $ 0.5 pF

* WIRE LOADS
Xw1 rf_in vss cparasitic c=30f
Xw2 gate vss cparasitic c=5f
Xw3 outn vss cparasitic c=5f
Xw4 outp vss cparasitic c=5f
Xw5 tail vss cparasitic c=3f
Xw6 bias vss cparasitic c=3f

.ends envdet
