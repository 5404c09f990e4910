teatunewake detector bench: peak detector loop gain while tracking

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
iref vdd iref dc 1u
xbias vdd 0 iref nbias pbias vcm bias

* RESET LEVEL AND INPUT
vlevel level 0 {0.45*vdd}
rlevel level vref 10k
vsignal signal 0 {0.45*vdd+0.05}
rsignal signal in 10k

* CONTROLS
vreset resetdrive 0 0
rreset resetdrive rst 1k
von ondrive 0 {vdd}
ron ondrive offb 1k
rpark ondrive parkb 1k

* DETECTOR
xdet vdd 0 in fb hold vref nbias rst offb parkb peakdet

* The rhigh load draws about 30 nA from the hold node, the current that charges 1 pF along
* the replica's steepest ramp, so the loop is measured at its tracking point.
xtrack hold 0 0 rhigh w=0.5u l=6000u

* LOOP BREAK
lbreak hold fb 1e9
cinject fb inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
op
ac dec 50 1k 1g
let loop = -v(hold)/v(fb)
let gain = db(loop)
let phase = 180/pi*cph(loop)
meas ac crossover when gain=0 fall=1
meas ac phase_at find phase at=crossover
let margin = 180 + phase_at
let crossover_mhz = crossover/1e6
echo "phase_margin_deg = $&margin"
echo "crossover_mhz = $&crossover_mhz"
.endc

.end
