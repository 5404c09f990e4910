teatunewake master bench, slave run: biquad centre at every code

.include ../cells/biquad.spice

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
iref vdd iref dc 1u
xbias vdd 0 iref nbias pbias vcm bias

* CODE BITS
vbit0 b0 0 dc 0
vbit1 b1 0 dc 0
vbit2 b2 0 dc 0
vbit3 b3 0 dc 0
vbit4 b4 0 dc 0
vbit5 b5 0 dc 0
xdac vdd 0 pbias b0 b1 b2 b3 b4 b5 vtn dac

* SLAVE
vslavep slavep 0 dc 0.6 ac 0.5
vslaven slaven 0 dc 0.6 ac -0.5
xslave vdd 0 slavep slaven outp outn vtn vcm biquad
cloadp outp 0 20f
cloadn outn 0 20f

.control
set num_threads=1
set appendwrite
op
let supply = v(vdd)
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    if bit eq 0
      alter vbit0 dc = level * supply
    end
    if bit eq 1
      alter vbit1 dc = level * supply
    end
    if bit eq 2
      alter vbit2 dc = level * supply
    end
    if bit eq 3
      alter vbit3 dc = level * supply
    end
    if bit eq 4
      alter vbit4 dc = level * supply
    end
    if bit eq 5
      alter vbit5 dc = level * supply
    end
    let bit = bit + 1
  end
  ac dec 200 120k 520k
  let response = abs(v(outp) - v(outn))
  wrdata master_ac.dat response
  destroy
  let code = code + 1
end
.endc

.end
