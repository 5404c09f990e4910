teatunewake ota bench: common-mode loop gain in the biquad and in the replica

* SUPPLY, REFERENCE AND DAC
vsup vdd 0 {vdd}
iref vdd iref dc 1u
xbias vdd 0 iref nbias pbias vcm bias
vcode code 0 {vdd}
rbit0 code b0 1k
rbit1 code b1 1k
rbit2 code b2 1k
rbit3 code b3 1k
rbit4 code b4 1k
rbit5 code b5 1k
xdac vdd 0 pbias b0 b1 b2 b3 b4 b5 vtn dac

* BIQUAD LOADING
* Six cells drive each first-integrator node, so one cell carries a sixth of its 4.7 pF and
* wire load. The cell's own inputs sit on its outputs, crossed as in the damping cell. The
* loop is opened by a common-mode voltage injected between the cell outputs and the load.
xcell vdd 0 loadn loadp cellp celln vtn vcm ota
vinjp cellp loadp dc 0 ac 1
vinjn celln loadn dc 0 ac 1
xcsharep loadp 0 cap_cmim w=22.7u l=22.7u  ; 0.78 pF, a sixth of 4.7 pF
xcsharen loadn 0 cap_cmim w=22.7u l=22.7u
xwsharep loadp 0 cparasitic c=7f
xwsharen loadn 0 cparasitic c=7f

* REPLICA LOADING
* Five cells on 1 pF a side with the 6.4 Mohm hold, every loop opened at the same point.
xrep1 vdd 0 vcm vcm rep1p rep1n vtn vcm ota
xrep2 vdd 0 vcm vcm rep2p rep2n vtn vcm ota
xrep3 vdd 0 vcm vcm rep3p rep3n vtn vcm ota
xrep4 vdd 0 vcm vcm rep4p rep4n vtn vcm ota
xrep5 vdd 0 vcm vcm rep5p rep5n vtn vcm ota
vrep1p rep1p repp dc 0 ac 1
vrep1n rep1n repn dc 0 ac 1
vrep2p rep2p repp dc 0 ac 1
vrep2n rep2n repn dc 0 ac 1
vrep3p rep3p repp dc 0 ac 1
vrep3n rep3n repn dc 0 ac 1
vrep4p rep4p repp dc 0 ac 1
vrep4n rep4n repn dc 0 ac 1
vrep5p rep5p repp dc 0 ac 1
vrep5n rep5n repn dc 0 ac 1
xcrepp repp 0 cap_cmim w=25.7u l=25.7u  ; 1 pF
xcrepn repn 0 cap_cmim w=25.7u l=25.7u
xrholdp repp holdmid 0 rhigh w=0.5u l=2160u  ; 6.4 Mohm
xrholdn holdmid repn 0 rhigh w=0.5u l=2160u

.control
set num_threads=1
save cellp celln loadp rep1p rep1n repp vcm

* OUTPUT COMMON MODE
* A loop of the wrong sign still shows a margin around the operating point it rails at, so the
* outputs' distance from vcm is a figure of its own.
op
let error_biquad = abs((v(cellp) + v(celln)) / 2 - v(vcm))
let error_replica = abs((v(rep1p) + v(rep1n)) / 2 - v(vcm))
let error_mv = 1e3 * error_biquad
if error_replica > error_biquad
  let error_mv = 1e3 * error_replica
end
echo "cm_error_mv = $&error_mv"

ac dec 100 1k 100meg

* LOOP GAINS
let loop_biquad = -v(loadp) / v(cellp)
let loop_replica = -v(repp) / v(rep1p)
let gain_biquad = db(loop_biquad)
let gain_replica = db(loop_replica)
let phase_biquad = 180 * cph(loop_biquad) / pi
let phase_replica = 180 * cph(loop_replica) / pi
meas ac ugf_biquad when gain_biquad=0 fall=1
meas ac ugf_replica when gain_replica=0 fall=1
meas ac angle_biquad find phase_biquad at=ugf_biquad
meas ac angle_replica find phase_replica at=ugf_replica

* FIGURES
let pm_biquad = 180 + angle_biquad
let pm_replica = 180 + angle_replica
let worst = pm_biquad
if pm_replica < pm_biquad
  let worst = pm_replica
end
let mhz_biquad = ugf_biquad / 1e6
let mhz_replica = ugf_replica / 1e6
echo "cm_pm_biquad_deg = $&pm_biquad"
echo "cm_pm_replica_deg = $&pm_replica"
echo "cm_phase_margin_deg = $&worst"
echo "cm_ugf_biquad_mhz = $&mhz_biquad"
echo "cm_ugf_replica_mhz = $&mhz_replica"
.endc

.end
