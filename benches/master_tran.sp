teatunewake master bench, search run: the master from power-up through a sequence of codes

.include ../cells/biquad.spice

.param tone_delay=0

* SUPPLY AND REFERENCE
* The master has its own supply source so that its standby current is read alone.
vsup vdd 0 pwl(0 0 10u {vdd})
vsupm vddm 0 pwl(0 0 10u {vdd})
iref vdd iref dc 1u
xbias vdd 0 iref nbias pbias vcm bias

* TONE
vtone tone_source 0 pulse(0 0.1 {0.3u + tone_delay} 5n 5n 1.995u 4u)
rtone tone_source tone 10k
cpad_tone tone 0 150f

* LOGIC OUTPUTS
* The sources below stand for the registered outputs of the calibration logic.
*SEQUENCE*
rbit0 drive0 b0 1k
rbit1 drive1 b1 1k
rbit2 drive2 b2 1k
rbit3 drive3 b3 1k
rbit4 drive4 b4 1k
rbit5 drive5 b5 1k
rreset resetdrive det_rst 1k
rshare sharedrive share 1k
rstrobe strobedrive strobe 1k
rzero zerodrive zero 1k
rstore storedrive store 1k
rpd pddrive pd 1k

* DAC AND SLAVE
* The slave only loads vtn here, as it does in the channel.
xdac vdd 0 pbias b0 b1 b2 b3 b4 b5 vtn dac
xslave vdd 0 vcm vcm outp outn vtn vcm biquad

* MASTER
xmaster vddm 0 tone vtn nbias pbias vcm pd det_rst share strobe zero store cmp cal_master
cload cmp 0 20f

.option rshunt=1e12

.control
set num_threads=1
tran 1n 120u 0 5n
let input = v(xmaster.cmp_p) - v(xmaster.cmp_n)
let replica = v(xmaster.rep_p) - v(xmaster.rep_n)
let supply = -i(vsupm)
wrdata master_tran.dat v(cmp) input replica supply
.endc

.end
