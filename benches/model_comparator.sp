teatunewake model bench, comparator run: the threshold of the master's comparison after offset storage

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
iref vdd iref dc 1u
xbias vdd 0 iref nbias pbias vcm bias

* RESET LEVEL
* The master's follower holds vref near 0.4 of the supply.
vlevel level 0 {0.4*vdd}
rlevel level vref 1k
cref vref 0 2p

* HOLDS
* Each shared pair stands as one level behind its two hold capacitors. The square's holds sit
* a detector's pedestal and half the coupled swing above vref. The replica's holds equal them
* through the store, then step 1 mV below and ramp to 1 mV above.
.param above=30m span=1m ramp_start=10u ramp_stop=90u
vsquare square 0 {0.4*vdd + above}
rsquare square hs_p 10k
rsquaren square hs_n 10k
vreplica replica 0 pwl(0 {0.4*vdd + above} {ramp_start} {0.4*vdd + above} {ramp_start + 10n}
+ {0.4*vdd + above - span} {ramp_stop} {0.4*vdd + above + span})
rreplica replica hr_p 10k
rreplican replica hr_n 10k
chsp hs_p 0 1p
chsn hs_n 0 1p
chrp hr_p 0 1p
chrn hr_n 0 1p

* STORE AND STROBE
* Store as in step 0, then a strobe every microsecond, high for 0.5 us as the logic's tick.
vstore storedrive 0 pwl(0 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0)
rstore storedrive store 1k
vstoreb storebdrive 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 6u 0 6.001u {vdd})
rstoreb storebdrive storeb 1k
vclock clockdrive 0 pulse(0 {vdd} 10.5u 1n 1n 0.5u 1u)
rclock clockdrive clock 1k

* PREAMPLIFIER AND OFFSET STORAGE
* As in cal_master, with the master's own sizes.
xamp1 vdd 0 hr_p hr_n hs_p hs_n amp1_p amp1_n pbias holdamp
xcstp amp1_p st_p cap_cmim w=18.2u l=18.2u
xcstn amp1_n st_n cap_cmim w=18.2u l=18.2u
xmstnp st_p store vref 0 sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmstpp st_p storeb vref vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmstnn st_n store vref 0 sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmstpn st_n storeb vref vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xamp2 vdd 0 st_p st_p st_n st_n cmp_p cmp_n pbias holdamp
xckp cmp_p 0 cap_cmim w=18.2u l=18.2u
xckn cmp_n 0 cap_cmim w=18.2u l=18.2u

* COMPARATOR AND ITS OUTPUT LOADS
xcmp vdd 0 clock cmp_p cmp_n dec_p dec_n strongarm
xmcp1 cmpm dec_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmcp2 cmp 0 cmpm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmcn1 cmp dec_n 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xmcn2 cmp 0 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xmcdp1 sparem dec_p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmcdp2 spare 0 sparem vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmcdn1 spare dec_p 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xmcdn2 spare 0 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
ccmp cmp 0 20f

* WIRE LOADS
xw29 amp1_p 0 cparasitic c=5f
xw30 amp1_n 0 cparasitic c=5f
xw31 st_p 0 cparasitic c=5f
xw32 st_n 0 cparasitic c=5f
xw33 cmp_p 0 cparasitic c=10f
xw34 cmp_n 0 cparasitic c=10f
xw8 hs_p 0 cparasitic c=10f
xw9 hs_n 0 cparasitic c=10f
xw10 hr_p 0 cparasitic c=10f
xw11 hr_n 0 cparasitic c=10f

.control
set num_threads=1
save v(clock) v(cmp) v(hr_p) v(hs_p)
tran 1n 91u 0 5n
let difference = v(hr_p) - v(hs_p)
wrdata model_comparator.dat v(clock) v(cmp) difference
.endc

.end
