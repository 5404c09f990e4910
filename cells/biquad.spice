.subckt biquad vdd vss inp inn outp outn vtn vcm

* INPUT COUPLING
* The preamp output can sit up to 0.85 V, which would leave the input pair without drain
* headroom, so the input is AC coupled and re-biased to vcm. The 50 kHz corner moves the
* band-pass peak by under 0.1%.
xcinp inp ginp cap_cmim w=26u l=26u  ; 1 pF, much larger than the input pair gate
xcinn inn ginn cap_cmim w=26u l=26u  ; matches xcinp
xrinp ginp vcm vss rhigh w=0.5u l=1080u  ; 3.2 Mohm, 50 kHz corner with xcinp
xrinn ginn vcm vss rhigh w=0.5u l=1080u  ; matches xrinp

* INPUT TRANSCONDUCTOR
xin1 vdd vss ginp ginn outp outn vtn vcm ota

* DAMPING
* One cell against four in each integrator sets Q near 4.
xq1 vdd vss outp outn outn outp vtn vcm ota

* FIRST INTEGRATOR FEEDBACK
xfb1 vdd vss lowp lown outn outp vtn vcm ota
xfb2 vdd vss lowp lown outn outp vtn vcm ota
xfb3 vdd vss lowp lown outn outp vtn vcm ota
xfb4 vdd vss lowp lown outn outp vtn vcm ota

* SECOND INTEGRATOR
xfw1 vdd vss outp outn lowp lown vtn vcm ota
xfw2 vdd vss outp outn lowp lown vtn vcm ota
xfw3 vdd vss outp outn lowp lown vtn vcm ota
xfw4 vdd vss outp outn lowp lown vtn vcm ota

* INTEGRATING CAPACITORS
xcbp outp vss cap_cmim w=56u l=56u  ; 4.7 pF, with parasitics sets f0 at code 32
xcbn outn vss cap_cmim w=56u l=56u  ; matches xcbp
xclp lowp vss cap_cmim w=56u l=56u  ; matches xcbp
xcln lown vss cap_cmim w=56u l=56u  ; matches xcbp

* WIRE LOADS
xw1 outp vss cparasitic c=20f
xw2 outn vss cparasitic c=20f
xw3 lowp vss cparasitic c=20f
xw4 lown vss cparasitic c=20f
xw5 ginp vss cparasitic c=5f
xw6 ginn vss cparasitic c=5f

.ends biquad
