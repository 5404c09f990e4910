teatunewake master bench: lock point of the tuning master against the slave biquad

.include ../cells/biquad.spice

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
vsupm vddm 0 {vdd}
iref vdd iref dc 1u
xbias vdd 0 iref nbias pbias vcm bias

* CODE BITS
vbit0 drive0 0 dc 0
vbit1 drive1 0 dc 0
vbit2 drive2 0 dc 0
vbit3 drive3 0 dc 0
vbit4 drive4 0 dc 0
vbit5 drive5 0 dc 0
rbit0 drive0 b0 1k
rbit1 drive1 b1 1k
rbit2 drive2 b2 1k
rbit3 drive3 b3 1k
rbit4 drive4 b4 1k
rbit5 drive5 b5 1k
xdac vdd 0 pbias b0 b1 b2 b3 b4 b5 vtn dac

* TONE
* The tone starts in the middle of a high plateau after an operating point taken at mid-level,
* so the replica triangle is centred from the first period.
vtone tonesource tonemid pulse(0.1 0 1u 5n 5n 1.995u 4u)
vstart tonemid 0 pwl(0 -0.05 1n 0)
rtone tonesource tone 10k
ctone tone 0 150f

* STEP CONTROLS
* Steps of 21 ticks (10.5 us) start at 20 us, after the replica has settled. Each step then
* meets the tone 2.5 us later in its period than the one before, so the eight steps after the
* first see the tone at every delay from 0 to 3.5 us in 0.5 us steps. The first step has no
* share before it and is not read, as step 0 of the search. det_rst is high before it, as it
* is while the logic is in reset.
vreset resetdrive 0 pulse({vdd} 0 24u 1n 1n 6.5u 10.5u)
vshare sharedrive 0 pulse(0 {vdd} 28u 1n 1n 2.5u 10.5u)
vstrobe strobedrive 0 pulse(0 {vdd} 28.5u 1n 1n 0.5u 10.5u)
* pd rises after the last step, as it does after cal_done. The standby current is read from
* 119 us to 122 us, where the step pulses, which the gated logic would no longer send, have no
* edge.
vpd pddrive 0 pulse(0 {vdd} 115u 1n 1n 20u 40u)
rreset resetdrive det_rst 1k
rshare sharedrive share 1k
rstrobe strobedrive strobe 1k
rpd pddrive pd 1k

* MASTER
xmaster vddm 0 tone vtn nbias pbias vcm pd det_rst share strobe cmp cal_master
cload cmp 0 20f

* SLAVE
vslavep slavep 0 dc 0.7 ac 0.5
vslaven slaven 0 dc 0.7 ac -0.5
rslavep slavep inp 100k
rslaven slaven inn 100k
xslave vdd 0 inp inn outp outn vtn vcm biquad
cloadp outp 0 20f
cloadn outn 0 20f

.control
set num_threads=1
let code = 35
let probe = 38
let phases = 8
save vdd vsupm#branch xmaster.hr_p xmaster.hs_p xmaster.rep_p xmaster.rep_n cmp outp outn
op
let supply = v(vdd)
set vsupply = "$&supply"

setplot const
let supply = $vsupply
let difference = vector(phases)
let decision = vector(phases)
let offset = vector(phases)
let centre = vector(2)
let slope = 0
let standby_na = 0
let parked = 0
let pass = 0

* SLAVE CENTRE AT THE TWO CODES
while pass < 2
  if pass eq 0
    let rest = code
  else
    let rest = probe
  end
  let level5 = floor(rest / 32)
  let rest = rest - 32 * level5
  let level4 = floor(rest / 16)
  let rest = rest - 16 * level4
  let level3 = floor(rest / 8)
  let rest = rest - 8 * level3
  let level2 = floor(rest / 4)
  let rest = rest - 4 * level2
  let level1 = floor(rest / 2)
  let level0 = rest - 2 * level1
  alter vbit5 dc = level5 * $vsupply
  alter vbit4 dc = level4 * $vsupply
  alter vbit3 dc = level3 * $vsupply
  alter vbit2 dc = level2 * $vsupply
  alter vbit1 dc = level1 * $vsupply
  alter vbit0 dc = level0 * $vsupply
  ac dec 400 150k 400k
  let gain = db(v(outp) - v(outn))
  let top = vecmax(gain)
  let index = vector(length(gain))
  let peak = mean(index * (gain ge top)) * length(gain)
  let below = gain[peak - 1]
  let at = gain[peak]
  let above = gain[peak + 1]
  let freq = real(frequency)
  let spacing = log10(freq[peak + 1] / freq[peak])
  let shift = spacing * (below - above) / (2 * (below - 2 * at + above))
  let const.centre[pass] = freq[peak] * 10^shift
  destroy
  setplot const

  * TRACKING
  if pass eq 0
    let last = phases
  else
    let last = 1
  end
  if pass eq 0
    let stop = 122.2u
  else
    let stop = 20u + 10.5u * last + 9.1u
  end
  set stop = "$&stop"
  tran 5n $stop
  if pass eq 0
    meas tran standby avg i(vsupm) from=119u to=122u
    meas tran parked find v(cmp) at=122u
    let const.standby_na = -1e9 * standby
    let const.parked = parked
  end
  let repdiff = v(xmaster.rep_p) - v(xmaster.rep_n)
  let step = 0
  while step < last
    let start = 30.5u + 10.5u * step
    let trackstart = start + 4u
    let trackend = start + 8u
    let before = start + 8.5u - 20n
    let after = start + 9u - 20n
    set trackstart = "$&trackstart"
    set trackend = "$&trackend"
    set before = "$&before"
    set after = "$&after"
    meas tran replica find v(xmaster.hr_p) at=$before
    meas tran square find v(xmaster.hs_p) at=$before
    meas tran verdict find v(cmp) at=$after
    meas tran dc avg repdiff from=$trackstart to=$trackend
    if pass eq 0
      let const.difference[step] = replica - square
      let const.decision[step] = verdict / const.supply
      let const.offset[step] = dc
    else
      let const.slope = (replica - square - const.difference[0]) / (const.probe - const.code)
    end
    let step = step + 1
  end
  destroy
  setplot const
  let pass = pass + 1
end

* LOCK POINT
* The held difference is linear in the code over a few codes, and the slave centre is taken as
* geometric in the code between the two AC runs.
let lockcode = code - difference / slope
let ratio = centre[1] / centre[0]
let lockfreq = centre[0] * ratio ^ ((lockcode - code) / (probe - code))
let error = 100 * (lockfreq / 250k - 1)
let lock_error = mean(error)
let lock_spread = vecmax(error) - vecmin(error)
let agree = length(decision) * mean((decision gt 0.5) eq (difference gt 0))
let replica_dc = 1000 * vecmax(abs(offset))
let slope_mv = 1000 * slope
let centre_khz = centre[0] / 1000
print error difference decision offset
echo "lock_error_pct = $&lock_error"
echo "lock_spread_pct = $&lock_spread"
echo "replica_dc_mv = $&replica_dc"
echo "decisions_agree = $&agree"
echo "slope_mv_per_code = $&slope_mv"
echo "master_pd_na = $&standby_na"
echo "cmp_pd_v = $&parked"
echo "slave_centre_khz = $&centre_khz"
.endc

.end
