teatunewake model bench, replica run: the square, the replica's drive and swing, and the tracked peaks at two codes

.include ../cells/biquad.spice

.param tone_delay=0.3u t_change=48u t_stop=80u
.csparam t_stop={t_stop}

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
iref vdd iref dc 1u
xbias vdd 0 iref nbias pbias vcm bias

* TONE
vtone tone_source 0 pulse(0 0.1 {tone_delay} 5n 5n 1.995u 4u)
rtone tone_source tone 10k
cpad_tone tone 0 150f

* CODE BITS
* The code steps once, at t_change, with the edges of a logic output. The bench sets each bit's
* level before and after.
.param low0=0 low1=0 low2=0 low3=1 low4=1 low5=0 high0=0 high1=0 high2=0 high3=1 high4=0 high5=1
vbit0 drive0 0 pwl(0 {low0 * vdd} {t_change} {low0 * vdd} {t_change + 1n} {high0 * vdd})
vbit1 drive1 0 pwl(0 {low1 * vdd} {t_change} {low1 * vdd} {t_change + 1n} {high1 * vdd})
vbit2 drive2 0 pwl(0 {low2 * vdd} {t_change} {low2 * vdd} {t_change + 1n} {high2 * vdd})
vbit3 drive3 0 pwl(0 {low3 * vdd} {t_change} {low3 * vdd} {t_change + 1n} {high3 * vdd})
vbit4 drive4 0 pwl(0 {low4 * vdd} {t_change} {low4 * vdd} {t_change + 1n} {high4 * vdd})
vbit5 drive5 0 pwl(0 {low5 * vdd} {t_change} {low5 * vdd} {t_change + 1n} {high5 * vdd})
rbit0 drive0 b0 1k
rbit1 drive1 b1 1k
rbit2 drive2 b2 1k
rbit3 drive3 b3 1k
rbit4 drive4 b4 1k
rbit5 drive5 b5 1k

* CONTROL
* The detectors and clamps are reset for 3.5 us of every 10 us step and released at the tone
* phase of the channel's calibration, 1.2 us after a tone edge. zero is high until t_zero, as in
* step 0, so both pairs first read the square. share, strobe and store stay low, which leaves
* the detectors tracking to the end of each step.
.param t_release=1.5u t_step=10u t_reset=3.5u t_zero=28u
vreset resetdrive 0 pulse({vdd} 0 {t_release} 1n 1n {t_step - t_reset - 1n} {t_step})
rreset resetdrive det_rst 1k
vzero zerodrive 0 pwl(0 {vdd} {t_zero} {vdd} {t_zero + 1n} 0)
rzero zerodrive zero 1k
vlow low 0 dc 0
rshare low share 1k
rstrobe low strobe 1k
rstore low store 1k
rpd low pd 1k

* DAC AND SLAVE
xdac vdd 0 pbias b0 b1 b2 b3 b4 b5 vtn dac
xslave vdd 0 vcm vcm outp outn vtn vcm biquad

* MASTER
xmaster vdd 0 tone vtn nbias pbias vcm pd det_rst share strobe zero store cmp cal_master
cload cmp 0 20f

.option rshunt=1e12

.control
set num_threads=1
save v(xmaster.vref) v(xmaster.tap_p) v(xmaster.tap_n) v(xmaster.in_p) v(xmaster.in_n)
+ v(xmaster.rep_p) v(xmaster.rep_n) v(xmaster.ds_p) v(xmaster.ds_n) v(xmaster.dr_p) v(xmaster.dr_n)
tran 1n $&t_stop 0 5n
let tap = v(xmaster.tap_p) - v(xmaster.tap_n)
let drive = v(xmaster.in_p) - v(xmaster.in_n)
let replica = v(xmaster.rep_p) - v(xmaster.rep_n)
wrdata model_replica.dat v(xmaster.vref) tap drive replica v(xmaster.ds_p) v(xmaster.ds_n)
+ v(xmaster.dr_p) v(xmaster.dr_n)
.endc

.end
