teatunewake dac bench: biquad centre frequency at every code

.include ../cells/biquad.spice

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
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

* PREAMP-LIKE SOURCE
vsigp sigp 0 dc 0.7 ac 0.5
vsign sign 0 dc 0.7 ac -0.5
rsigp sigp inp 100k
rsign sign inn 100k

* FILTER AND SLICER LOAD
xfilter vdd 0 inp inn outp outn vtn vcm biquad
cloadp outp 0 20f
cloadn outn 0 20f

.control
set num_threads=1
op
let supply = v(vdd)
set vsupply = "$&supply"

setplot const
let centre = vector(64)
let code = 0
while code < 64
  let rest = code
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
  ac dec 1000 80k 800k

  * Parabola through the three highest points, in dB against log frequency.
  let gain = db(v(outp) - v(outn))
  let top = vecmax(gain)
  let index = vector(length(gain))
  let peak = mean(index * (gain ge top)) * length(gain)
  let below = gain[peak - 1]
  let at = gain[peak]
  let above = gain[peak + 1]
  let freq = real(frequency)
  let spacing = log10(freq[peak + 1] / freq[peak])
  let offset = spacing * (below - above) / (2 * (below - 2 * at + above))
  let centre[code] = freq[peak] * 10^offset
  destroy
  let code = code + 1
end

* FIGURES
let range_low = 100 * (centre[32] - centre[0]) / centre[32]
let range_high = 100 * (centre[63] - centre[32]) / centre[32]
let worst = 0
let code = 0
while code < 63
  let step = 100 * abs(centre[code + 1] - centre[code]) / centre[code]
  if step > worst
    let worst = step
  end
  let code = code + 1
end
let mid = centre[32] / 1000
echo "range_low_pct = $&range_low"
echo "range_high_pct = $&range_high"
echo "max_step_pct = $&worst"
echo "f0_mid_khz = $&mid"
.endc

.end
