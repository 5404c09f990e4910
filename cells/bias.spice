.subckt bias vdd vss iref nbias pbias vcm

* REFERENCE DIODE
* The diode closes through rfilt, which carries no DC current, so nbias sits at the diode
* drain voltage while iref noise and bench glitches are filtered before the mirrors.
xmrc iref iref nref vss sg13_lv_nmos w=4u l=1u as=2p ad=2p ps=9u pd=9u  ; level for the pbias cascode
xmref nref nbias vss vss sg13_lv_nmos w=2u l=2u as=1.0p ad=1.0p ps=5u pd=5u  ; interface reference, 1 uA
xrfilt nref nbias vss rhigh w=0.5u l=34u  ; about 100 kohm, no DC drop

* PMOS REFERENCE
* The cascode holds the copy at the reference drain voltage, because at 0.3 V against 0.75 V
* the plain copy ran 24% high.
xmnp pcas nbias vss vss sg13_lv_nmos w=2u l=2u as=1.0p ad=1.0p ps=5u pd=5u  ; 1:1 copy of iref
xmnc pbias iref pcas vss sg13_lv_nmos w=4u l=1u as=2p ad=2p ps=9u pd=9u  ; matches xmrc
xmpd pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u as=2.0p ad=2.0p ps=9u pd=9u  ; interface diode, 1 uA

* COMMON-MODE DIVIDER
* Passive halves of about 6 Mohm each keep vcm at half the supply for 0.1 uA.
xrtop vdd vcm vss rhigh w=0.5u l=2030u  ; 6 Mohm, sets 0.1 uA
xrbot vcm vss vss rhigh w=0.5u l=2030u  ; matches xrtop
xcvcm vcm vss cap_cmim w=26u l=26u  ; 1 pF, divider noise pole near 50 kHz

* WIRE LOADS
xw1 nbias vss cparasitic c=10f
xw2 pbias vss cparasitic c=10f
xw3 vcm vss cparasitic c=20f

.ends bias
