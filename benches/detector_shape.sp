teatunewake detector shape bench: a plateau and a cusp held at eight release phases

.param period=4u start=4u lead=0.2u

* DETECTOR PATH
* The master's coupling capacitor, clamp and pass gates (one on, one off), the detector, and a
* holdamp as its load. The clamp and the hold are released at start plus release.
.subckt detector_path vdd vss vref nbias pbias source det hold release=0
xcouple source in cap_cmim w=10u l=10u
xwire in vss cparasitic c=5f
xclamp in rst vref vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xpassn in vdd det vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xpassp in vss det vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xoffn vref vss det vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xoffp vref vdd det vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u
vrst rstdrive vss pulse({vdd} 0 {start+release} 1n 1n 1 2)
rrst rstdrive rst 1k
vpark parkdrive vss pulse(0 {vdd} {start+release} 1n 1n 1 2)
rpark parkdrive parkb 1k
xdet vdd vss det hold hold vref nbias rst vdd parkb peakdet
xload vdd vss hold vref vref vref loadp loadn pbias holdamp
.ends detector_path

* SQUARE SIDE
* The divider's tap swings 6.4% of the supply between its plateaus, behind about 103 kohm
* with its 2 pF.
.subckt plateau_probe vdd vss vref nbias pbias det hold release=0
vtap source vss pulse({0.468*vdd} {0.532*vdd} {period/2-lead} 5n 5n {period/2-5n} {period})
rtap source tap 103k
ctap tap vss 2p
xpath vdd vss vref nbias pbias tap det hold detector_path release={release}
.ends plateau_probe

* REPLICA SIDE
* The replica's current follows its input, the inner tap, which has the tap's 200 ns edges,
* so the triangle's cusps are as round as in the master. Into C_r and its hold resistor it
* makes about 80 mV peak to peak.
.subckt cusp_probe vdd vss vref vcm nbias pbias det hold release=0
vdrive source vss pulse({0.032*vdd} {-0.032*vdd} {period/2-lead} 5n 5n {period/2-5n} {period})
rdrive source drive 103k
cdrive drive vss 2p
* The current starts at zero, so the triangle starts at its own mean.
vstep step vss pwl(0 0 {period/4-lead} 0 {period/4-lead+5n} 1)
grep vss rep value={1.2u/vdd*v(drive)*v(step)}
xcrep rep vss cap_cmim w=25.7u l=25.7u
xrhold rep vcm vss rhigh w=0.5u l=2160u
xwirerep rep vss cparasitic c=20f
xpath vdd vss vref nbias pbias rep det hold detector_path release={release}
.ends cusp_probe

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
iref vdd iref dc 1u
xbias vdd 0 iref nbias pbias vcm bias

* RESET LEVEL
* The master's follower holds vref near 0.4 of the supply.
vlevel level 0 {0.4*vdd}
rlevel level vref 1k
cref vref 0 2p

* PROBES
xp0 vdd 0 vref nbias pbias dp0 hp0 plateau_probe release=0
xp1 vdd 0 vref nbias pbias dp1 hp1 plateau_probe release=0.5u
xp2 vdd 0 vref nbias pbias dp2 hp2 plateau_probe release=1u
xp3 vdd 0 vref nbias pbias dp3 hp3 plateau_probe release=1.5u
xp4 vdd 0 vref nbias pbias dp4 hp4 plateau_probe release=2u
xp5 vdd 0 vref nbias pbias dp5 hp5 plateau_probe release=2.5u
xp6 vdd 0 vref nbias pbias dp6 hp6 plateau_probe release=3u
xp7 vdd 0 vref nbias pbias dp7 hp7 plateau_probe release=3.5u
xc0 vdd 0 vref vcm nbias pbias dc0 hc0 cusp_probe release=0
xc1 vdd 0 vref vcm nbias pbias dc1 hc1 cusp_probe release=0.5u
xc2 vdd 0 vref vcm nbias pbias dc2 hc2 cusp_probe release=1u
xc3 vdd 0 vref vcm nbias pbias dc3 hc3 cusp_probe release=1.5u
xc4 vdd 0 vref vcm nbias pbias dc4 hc4 cusp_probe release=2u
xc5 vdd 0 vref vcm nbias pbias dc5 hc5 cusp_probe release=2.5u
xc6 vdd 0 vref vcm nbias pbias dc6 hc6 cusp_probe release=3u
xc7 vdd 0 vref vcm nbias pbias dc7 hc7 cusp_probe release=3.5u

.control
set num_threads=1
tran 1n 12u 0 2n
let worst = -1
let best = 1
foreach shape p c
  foreach k 0 1 2 3 4 5 6 7
    let release = 4u + $k * 0.5u
    let read = release + 4.5u - 5n
    let settled = release + 50n
    meas tran top max v(d$shape$k) from=$&settled to=$&read
    meas tran held find v(h$shape$k) at=$&read
    let error = held - top
    if error > worst
      let worst = error
    end
    if error < best
      let best = error
    end
    let error_mv = 1e3 * error
    echo "hold_error_mv_$shape$k = $&error_mv"
  end
end
meas tran swing_top max v(dp0) from=8u to=12u
meas tran swing_bottom min v(dp0) from=8u to=12u
let swing = swing_top - swing_bottom
let spread = 100 * (worst - best) / swing
let swing_mv = 1e3 * swing
echo "swing_mv = $&swing_mv"
echo "shape_spread_pct = $&spread"
.endc

.end
