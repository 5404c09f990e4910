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
save outp outn vdd
op
let supply = v(vdd)
set vsupply = "$&supply"
destroy all
setplot const

* SWEEP ORDER
* Codes run outward from mid-scale. Each sweep spans 8% around the centre expected from the
* neighbour just measured, and a peak on the sweep's edge is swept again over a decade.
let order = vector(64)
let position = 0
while position < 64
  let order[position] = 32 + position
  if position > 31
    let order[position] = 63 - position
  end
  let position = position + 1
end
let centre = vector(64) * 0
let quality = 0

let position = 0
while position < 64
  let code = order[position]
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

  let guess = 0
  if position > 0
    if position < 32
      let guess = centre[code - 1] * (52 + code) / (51 + code)
    else
      let guess = centre[code + 1] * (52 + code) / (53 + code)
    end
  end

  let found = 0
  while found = 0
    if guess > 0
      let low = guess * 0.96
      let high = guess * 1.04
      ac lin 41 $&low $&high
    else
      ac dec 200 60k 900k
    end
    set sweep = $curplot
    setplot const

    let gain = db({$sweep}.outp - {$sweep}.outn)
    let freq = real({$sweep}.frequency)
    let top = vecmax(gain)
    let index = vector(length(gain))
    let peak = mean(index * (gain ge top)) * length(gain)
    let found = 1
    if guess > 0
      if peak < 1
        let found = 0
      end
      if peak > length(gain) - 2
        let found = 0
      end
    end
    if found = 0
      let guess = 0
      destroy $sweep
    end
  end

  * Parabola through the three highest points, in dB against log frequency
  let below = gain[peak - 1]
  let at = gain[peak]
  let above = gain[peak + 1]
  let left = log10(freq[peak] / freq[peak - 1])
  let right = log10(freq[peak + 1] / freq[peak])
  let offset = 0.5 * (right^2 * (at - below) - left^2 * (at - above)) / (left * (at - above) + right * (at - below))
  let centre[code] = freq[peak] * 10^offset

  * Q from the -3 dB points of the wide mid-scale sweep
  if position = 0
    let edge = top - 3.0103
    let lower = 0
    let upper = 0
    let point = 1
    while point < length(gain)
      if gain[point - 1] < edge
        if gain[point] ge edge
          let lower = freq[point - 1] + (freq[point] - freq[point - 1]) * (edge - gain[point - 1]) / (gain[point] - gain[point - 1])
        end
      end
      if gain[point - 1] ge edge
        if gain[point] < edge
          let upper = freq[point - 1] + (freq[point] - freq[point - 1]) * (gain[point - 1] - edge) / (gain[point - 1] - gain[point])
        end
      end
      let point = point + 1
    end
    let quality = centre[32] / (upper - lower)
  end

  destroy $sweep
  let position = position + 1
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
echo "q_mid = $&quality"
.endc

.end
