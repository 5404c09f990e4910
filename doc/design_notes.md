# Design notes

Design failures met on the way, each with its cause and the fix. Figures are from the
schematic unless a note says otherwise, and each names the run that gave it.

## Logic simulation

- **The logic as kit-cell transistors is too slow for the channel benches.** The synthesised
  cal_logic (139 kit cells) alone, driven by its clocks at tt, simulated 13.2 us in 217 s of one
  core (`ngspice -b` of the netlist from `tools/logic_spice.py`, 5 ns step), so a 100 us
  calibration would take about 27 minutes before any analog block is added. The same netlist
  under d_cosim in Icarus, with a kit buffer at every crossing, ran 100 us in 27 s and found
  the same code. The channel benches therefore run the logic under d_cosim
  (`cells/cal_logic_cosim.spice`), and `make` still writes the kit-cell SPICE netlist
  (`build/logic/cal_logic.spice`) for this comparison.
- **d_cosim serves one analysis a run.** An `op` or `ac` after a `tran` in the same run left every
  logic output at 0 and printed "mismatched XSPICE/co-simulator input counts", and the first
  `op` of a run also reads the logic's outputs as 0. The centre bench therefore runs twice: the
  calibration with the logic under d_cosim, then the AC response with the code loaded through
  code_in, where `benches/cal_logic_loaded.spice` stands in for the logic with code_load
  asserted. The logic is placed last in the receiver, so both runs draw the same mismatch for
  every analog device, and the bench fails unless the DAC's vtn agrees within 1 mV between the
  two runs.
- **`$isunknown` in Icarus returned 1 on known values** of a concatenation of outputs, which
  failed the reset case on a correct design. The testbench uses `^{...} === 1'bx` instead, and
  counts unknown bits with `$countbits`.
- **The centre bench's response run failed its operating point at slow_cold.** With the master
  powered down, its hold nodes float behind open switches, and gmin and source stepping both
  failed ("trouble with node iref"). The response deck adds `rshunt=1e12`, six decades above
  the reactance of 1 pF at 250 kHz. vtn then agreed with the calibrating run within 0.05 mV.
- **Two `signoff sim` runs of one bench share a run folder.** Starting the same bench at a
  second corner emptied the first one's folder. Runs side by side take their own `--out`.

## Whole-channel simulation time

- **The slicer made up most of a calibration run's time points.** Over the first 30 us at tt,
  the run took about 1,230 accepted points every 2 us with the StrongARM slicer clocked at
  2 MHz and about 470 without it. The slicer's clock is now `clk_slice AND cal_done` (kit
  and2), since its bits mean nothing while the filter is tuned. The calib bench went from
  17.3 min to 12.6 min on one core at tt.
- **Gear damps the matched RF tank.** At 20 points a carrier cycle Gear read the gate swing 13%
  low and the envelope about 20% low, and only about 90 points a cycle restored it.
  Trapezoidal integration with the step left to the error control takes about 19.5 points a
  cycle while the carrier is on, stays within 1% on the gate swing and 3% on the envelope,
  and gave no "timestep too small". The burst and front-end decks run under trap.
- **A supply ramp written with `dc {vdd}` is no ramp.** ngspice used the DC value for the
  transient's operating point and then stepped the supply to 0 V at t = 0. The ramp starts
  from `supply_start`, which is 0 in the transient decks and vdd in the AC deck.

## Filter and DAC

- **range_high_pct was 34.88% at tt** (dac bench). The inversion coefficient was not the cause
  (the gm/I droop is only 0.3%). A plain vtn unit gains about 1.6% of current for each 50 mV
  on its drain, and the DAC diode's drain rises with code while the tail's falls, so the
  tail-to-diode ratio fell 3.2% from code 0 to 63. A self-cascode (W=16u L=2u on top) in the
  tails and the DAC diode fixed it (36.35% at tt).
- **pbias ran 24% high** (1.24 uA at tt, 1.39 uA at fast_hot), because the plain copy sat at
  0.75 V against the diode's 0.28 V. The copy is now cascoded from a stacked diode, which also
  narrowed the uncalibrated spread at code 32 from 220/246/262 kHz to 258/250/247 kHz.
- **f0 fell to about 190 kHz after those two fixes.** It was recentred with a 6-unit DAC
  diode rather than more DAC current.
- **max_step_pct was 2.06% at fast_hot.** The 0.5u/0.5u steering switches leaked 3.3 nA each
  when off, since longer channels leak more in this kit. Minimum-length W=0.3u switches leak
  0.2 nA.
- **range_high_pct was 35.5% at slow_cold** with the loads in triode at 0.15 V. Wider cascodes
  and loads with twice the W/L fixed it.
- **The replica loading gave the CMFB loop 38.5 degrees.** The load gate area put the pcm pole
  near the crossover, which the replica's five cells on 1 pF move up about three times.
  Shorter loads (L=3u) give 58.1 degrees at tt with the same feedback strength.

## Front end

- **envdet drew 1.69 uA against its 1.5 uA budget.** The gate-bias replica ran at 0.5 uA. It
  now runs at 0.25 uA through four load units (1.42 uA in all at tt).
- **The L-match peaked at 431.25 MHz** with 160 fF of shunt capacitance sized for a smaller
  detector input. 157 fF puts it at 433 MHz.
- **The preamp's low-pass corner is 2.34 MHz at tt against the 2.5 MHz target**, because the
  real biquad input (the body capacitance of its 3.2 Mohm bias resistor seen through 1 pF)
  loads the second stage. Moving the pole would take about 0.3 uA more and break the 4 uA
  budget, and it adds only about 70 ns of delay at 250 kHz, so it is left.

## Slicer

- **The StrongARM alternated its decision every clock with its inputs within a few uV**
  (biquad without RF), so bit_out rose once a microsecond. The alternation stopped between
  200 and 500 uV, so the last decision moved the next threshold. The NAND latch loaded lp and
  ln differently by its state. lp and ln now drive only two matched inverters, which feed a
  NOR latch, and a memory deck with inputs from 500 uV down to 20 uV after a long run of the
  opposite decision gives no error at any corner.
- **The first buffered version glitched** (11 rises for 5 decisions), because lp and ln both
  fell to about 0.52 V before resolving, below an inverter threshold of 0.62 V. Skewed
  inverters (0.38 V at tt) and 2.5u latch PMOS fixed it.
- **The slicer's offset under mismatch is about 2.6 mV rms at tt** (six seeds), mostly from
  the latch PMOS, so "under 5 mV" holds without mismatch only. A 1u/1u tail gives about
  1.7 mV rms for 1.05 uA; this is not taken yet.

## Tuning master

- **An NMOS rectifier leaked 3.8 nA at fast_hot at zero Vgs.** A PMOS diode with a mirrored
  copy now charges the hold.
- **The detectors pumped vref up to 0.77 V through the reset switches.** Their outputs are
  parked during reset.
- **Switching the detector tails at release kicked the coupled inputs by about 30 mV.** The
  tails stay biased and only the outputs are parked.
- **Replica common-mode ripple (2 mV at 500 kHz) entered the sums through the release level.**
  The replica-side clamps go to vref_r, fed from vref through 5 Mohm so that it carries the
  ripple, which cut the phase spread at the coupled nodes from about 6% to about 2.5%.
- **The comparator's gate load on one side skewed the shared average by about 1 mV.** An idle
  StrongARM loads the other side.
- **The limiter's 50 mV reference from iref through rhigh fell to 28 mV at fast_hot** (rhigh
  is 35% low there), the second stage fell 24% short of switching, and the replica DC reached
  32 mV. The tone is now compared with its own mean through a 5 Mohm / 2 pF low-pass.
- **A NAND latch left at mid-rail from the operating point drew 57 uA with pd high.** The
  comparators are clocked by strobe OR pd.
- **Mirror DIBL gave the detector about 11 mV of offset.** A 4 um NMOS mirror brings it to
  about 6.5 mV.
- **The master's held averages move only 0.15 to 0.37 mV a code** (master bench), because the
  detectors see about 0.6 of a swing of about 90 mV a side. Sub-mV effects (the detector
  offset, which changes with the current passed while tracking, gate leakage at the coupled
  nodes, the comparator's own offset) then cost several per cent, so lock_spread_pct is
  2.57% at tt against 1%, and the lock is 16.6% off at fast_hot. This is open.

### Attempts on the master's phase spread

The first cut (150 fF coupling, 50 um2 detector input devices, 2 uA detector tails) gave
lock_error_pct 1.16, lock_spread_pct 2.57 and replica_dc_mv 4.9 at tt (master bench). These
attempts followed, each run on the master bench at tt with `--samples 0`:

| Attempt | Change | lock_error_pct | lock_spread_pct | replica_dc_mv |
|---|---|---|---|---|
| A1 | coupling 75 fF | -0.46 | 1.67 | 1.84 |
| A2 | detector tail 6 uA | 1.21 | 2.63 | 4.78 |
| A3 | 12.5 um2 input devices, 50 fF coupling | -0.61 | 1.74 | 1.74 |
| A4 | 12.5 um2 input devices, 75 fF coupling | -1.24 | 1.97 | 2.95 |
| A5 | A3 with a 0.5 pF hold | 7.34 | 2.75 | 1.73 |
| A6 | A3 with a 6 uA tail | 0.22 | 1.15 | 1.68 |
| A7 | A3 with a 12 uA tail | 3.04 | 1.09 | 1.64 |
| A8 | A7 with 75 fF coupling | 1.45 | 1.47 | 2.82 |

- A6 was the best at tt but gave 35.5% and 14.8% at fast_hot.
- A3 gave -0.74 / 5.97 at slow_cold and 18.66 / 4.80 at fast_hot. It is not adopted, because its
  detector input devices are a quarter of the 50 um2 that the mismatch budget needs, which
  roughly doubles each detector's offset. The 40-sample run that would weigh this was not run.
- What remains follows the tone delay. Delays of 1.0 us and 3.0 us read about 0.4 mV high,
  where the release seems to meet a square edge and a triangle peak together. This was not
  confirmed on waveforms.
- At fast_hot the limiter's square swing is only about 53 mV instead of 90 mV, since its second
  stage carries about 1.67 uA into rhigh loads that are low at 85 C and res_bcs. The signal and
  the slope per code are then halved, and the replica also reads 2 to 2.4 mV below the square
  for a reason not found yet. A limiter swing that holds over the corners, with the divider
  retuned, is the next step.

### The search in the channel

- **The channel's search drifts from "too high" to "too low" over its six decisions.** In the
  centre bench (CI run, schematic) the calibrated codes fall on 31, 23, 15 and 7 (binary
  011111, 010111, 001111, 000111) at tt, at slow_cold and in the mismatch samples: one to four
  early decisions clear their bit, and every later one keeps it. The master bench, which lets
  the master settle for 20 us before its first read step, locks within 1.5% at slow_cold,
  while the channel at slow_cold ends at code 15 (18.2% low). The likely cause, not confirmed
  on waveforms yet, is a master node still settling when the first decisions are taken,
  about 27 us after the supply ramp: the limiter's tone-mean low-pass (5 Mohm with 2 pF, 10 us)
  is the slowest candidate. This is open and stands behind the centre_error and
  centre_error_mismatch entries in the pending list.

### Slicer without RF

- **bit_out toggles at a 4 us period before the burst starts** (burst bench, CI run, tt and
  slow_cold). The slicer is clocked from cal_done, 5 us before the burst, and rises once in
  that window. Two sources are possible and neither is confirmed: the 250 kHz cal_tone, which
  keeps running after cal_done, reaching the slave through a shared line, or the StrongARM's
  kickback (spikes of about 4 mV on the biquad outputs at each clock) exciting the biquad,
  whose Q is 4.3. This is open and listed as pending.

## Corners and crossings

The block benches were run once outside CI at the crossings of the specification's ranges that
the three CI corners leave out (`signoff sim` from a scratch copy of the configuration with the
crossings added as corners, schematic, `--samples 0`). The master bench at the crossings is in
the tuning master's section below.

| Bench, figure | Target | tt | slow_cold | fast_hot | ff 85 C 1.08 V bcs | ss fast passives | ff slow passives | ss 85 C 1.08 V wcs | ff -20 C 1.32 V bcs | ss -20 C 1.32 V wcs | tt 85 C 1.08 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dac, range_low_pct | at least 35 | 37.79 | 37.76 | 37.38 | 37.37 | 37.77 | 37.76 | 37.72 | 37.78 | 37.82 | 37.62 |
| dac, range_high_pct | at least 35 | 36.35 | 36.24 | 36.00 | 35.98 | 36.33 | 36.31 | 36.27 | 36.32 | 36.38 | 36.19 |
| dac, max_step_pct | at most 2 | 1.905 | 1.905 | 1.874 | 1.870 | 1.904 | 1.904 | 1.900 | 1.906 | 1.908 | 1.890 |
| dac, f0 at code 32, kHz | printed | 250.4 | 257.6 | 247.1 | 244.0 | 270.1 | 240.3 | 186.9 | 344.9 | 261.9 | 210.1 |
| ota, cm_phase_margin_deg | at least 45 | 58.08 | 61.58 | 55.62 | 56.63 | 58.10 | 57.77 | 62.67 | 52.23 | 59.86 | 59.87 |
| detector, phase_margin_deg | at least 45 | 56.08 | 60.15 | 53.89 | 58.09 | 52.06 | 61.03 | 63.51 | 47.62 | 54.88 | 60.78 |
| frontend, envelope at -42 dBm, mV | 50 (plan) | 71.6 | 110.4 | **40.2** | **37.9** | 58.4 | 83.2 | 53.7 | 86.2 | 119.0 | **46.5** |
| frontend, preamp gain | near 25 (plan) | 22.1 | 37.0 | 10.4 | 9.3 | 13.2 | 31.8 | 16.3 | 26.5 | 43.1 | 13.0 |
| frontend, preamp high-pass, kHz | under 20 | 8.29 | 5.38 | 14.12 | 14.12 | 12.25 | 6.06 | 6.94 | 10.95 | 5.37 | 9.55 |
| frontend, preamp low-pass, MHz | over 2.5 (plan) | **2.34** | **1.74** | 3.41 | 3.42 | 2.95 | **1.99** | **2.17** | 2.71 | **1.73** | 2.65 |

- The dac, ota and detector benches hold at every crossing. The thinnest margins are at ff,
  -20 C, 1.32 V with fast passives: the detector at 47.6 degrees (its crossover moves up to
  5.2 MHz) and the replica-loaded CMFB loop at 52.2 degrees.
- **The envelope falls under the plan's 50 mV when hot.** No device leaves saturation. The
  detector's gm/I falls from 31 to 26 and its rhigh load from 400 kohm to 263 kohm, which
  together keep about half of the swing. Lengthening the six 123.5 um rhigh units of the
  envelope detector to 190 um (615 kohm at tt) gave 51.8 mV at ff, 85 C, 1.08 V, 55.4 mV at
  fast_hot and 62.3 mV at tt, 85 C, 1.08 V in a scratch copy, with the envelope pole moving
  from about 1 MHz to about 0.65 MHz. It is not taken yet, because the burst, calib and centre
  benches were not run with it. The burst at -42 dBm is detected at fast_hot without it. The
  case is listed as pending.
- **The preamp's gain follows rhigh and temperature** (9.3 to 43), because its tails come from
  the fixed 1 uA reference into rhigh loads. A constant-gm reference would hold it, at more
  current. It is listed as pending with the low-pass corner, which is under 2.5 MHz wherever
  rhigh is slow.
- **Tuning headroom is thin at ss, 85 C, 1.08 V with slow passives.** The biquad centres at
  250 kHz at code 61 there (dac bench run at every code, scratch), two codes from the top, and
  at code 9 at ff, -20 C, 1.32 V with fast passives. The centre bench was not run at the
  crossings.
- The bench times at tt on one core were 49 s (dac), 25 s (frontend), 1.6 s (ota) and 0.95 s
  (detector).
- The frontend deck's largest step is its 0.1155 ns print step (20 points a carrier cycle).
  Halving it moved the envelope at tt from 71.60 mV to 72.72 mV, which is 5% of its 21.6 mV
  margin to the plan's 50 mV.

## Tuning master, second cut

The second cut ends the limiter in two inverters, so the square swings between vss and vdd,
and one balanced rhigh string (194 kohm, 11.3 kohm, 2 kohm a side, 2.9 uA) gives the replica
11.7 mV and the comparison taps 6.6 times that. The lock is then the ratio of the inner legs,
which held within 0.1% between tt and fast_hot. In step 0 (zero high) the replica-side
detectors read a coupled copy of the square through the same pass gates that select the
replica in steps 1 to 6, and a two-stage preamplifier (cells/holdamp.spice, a split PMOS pair
with rhigh loads) stores the held difference on 0.5 pF between its stages while store is
high. The logic settles the master for one whole clk_sar period before step 0. Figures are
from the master bench (`signoff sim ... master`, schematic, `--samples 0`), which finds the
slave's ideal code from its AC response at all 64 codes and then takes the comparator's own
decisions at eight codes around it, after the channel's power-up sequence.

- **StrongARM kickback on floating storage nodes.** With the storage capacitors at the
  comparator's inputs, a code at +9.6 mV decided low, and every strobe left -5 to -13 mV on
  the stored nodes. The storage now sits between the two preamplifier stages, and the
  comparator sees the second stage's resistive outputs with 0.5 pF. Decisions then agreed
  with the sign of the comparator's input in every step of every run.
- **Standby current doubled to 74.5 nA** while the second stage's loads held the comparator's
  gates at vdd. A PMOS preamplifier with its loads to vss rests at vss with pd high. The
  standby current read 15 to 20 us after pd is 14.4 nA at tt (first cut 34.9 nA). It decays
  for about 10 us after pd (383 nA at 0.5 us, 28 nA at 6.5 us), so the bench reads it late.
- **vref_r, 5 Mohm from vref, was a soft node.** At slow_cold it sat 10 mV above vref and
  drifted 18 mV within step 1, so every decision was low. The replica-side clamps now go to
  vref directly, and the slope at the comparator became linear at about 12 mV a code at tt.
- **The lock moved with the corner** (-0.77% at tt, +1.08% at slow_cold, +6.49% at fast_hot
  with 0.2 pF on the taps). The holds read above the true maximum of their input, by 8 to
  10 mV on the square's plateau and 7 to 9 mV on the triangle's cusp at tt, but by 14 to 16
  and 11 to 14 mV at fast_hot. The cusp-against-plateau difference of the closed-loop
  detector grows with temperature. 2 pF on the taps (about 200 ns) and a ratio 2.2% lower
  centre the corners.
- **The lock depends on the tone's phase at the release** (tt, tone delay in 0.5 us steps:
  -2.91, -1.96, +0.76, +10.50, -2.86, -1.92, +0.71, +10.48%). At 1.5 us and 3.5 us the release
  comes about 0.2 us after a square edge, with the replica at a cusp. A detector released at
  its input's peak never closes its loop, so its hold lacks the 8 to 14 mV that a tracking
  detector adds. The bench now runs at 1.5 us, its worst delay. This is open, and it is the
  largest term of the budget below.
- **The first step after step 0 reads high** by about one code at tt, three at slow_cold. A
  search's first trial is usually far from the lock, so it seldom decides a bit, but the
  replica's re-centring after step 0 is not finished. This is open.

Attempts on the master's lock against the master's own limit of plus or minus 5% (tone delay
0, largest step 5 ns):

| Attempt | Change | tt | slow_cold | fast_hot | worst crossing |
|---|---|---|---|---|---|
| A1 | second cut, 0.2 pF on the taps | -0.77 | +1.08 | +6.49 | not run |
| A2 | 2 pF on the taps | -0.71 | +2.47 | +5.67 | not run |
| A3 | A2 with the ratio 2.2% lower (adopted) | -2.91 | +0.23 | +3.65 | -6.15 (ff, slow passives) |
| A4 | A3 with the holds reset 30 mV below the clamp level (scratch, not adopted) | +1.85 | not run | +8.51 | not run |

A4 cut the phase spread at tt from 13.4% to 6.2% (+1.85% at delay 0, +8.08% at 1.5 us) but
moved fast_hot to +8.51%. A detector whose offset does not depend on its dwell time, or A4's
lower reset level with the ratio centred again, is the next step.

The adopted cut at the crossings (tone delay 0):

| Corner | Ideal code | Lock code | lock_error_pct | Slope, mV a code | Replica DC, mean (worst), mV |
|---|---|---|---|---|---|
| tt | 31.86 | 29.40 | -2.91 | 11.7 | -0.56 (4.1) |
| slow_cold | 29.49 | 29.68 | +0.23 | 34.5 | 1.42 (5.3) |
| fast_hot | 32.99 | 36.16 | +3.65 | 4.39 | -0.41 (3.6) |
| ff, 85 C, 1.08 V, fast passives | 43.48 | 46.42 | +3.02 | 7.37 | -0.33 (4.0) |
| ss, 27 C, 1.2 V, fast passives | 25.68 | 27.35 | +2.12 | 5.36 | -0.44 (3.7) |
| ff, 27 C, 1.2 V, slow passives | 35.42 | 29.98 | **-6.15** | not linear | 2.51 (5.9) |
| ss, 85 C, 1.08 V, slow passives | 50.79 | 52.14 | +1.29 | 4.40 | -0.62 (4.0) |
| ff, -20 C, 1.32 V, fast passives | 15.20 | 11.21 | **-5.89** | 25.2 | 0.26 (4.4) |

- Halving the bench's largest step from 5 ns to 2.5 ns moved lock_error_pct at tt from
  -2.9055% to -2.9181%, so the figure is converged (R18).
- The replica's output DC stays within 6 mV everywhere, far inside R2's 100 mV.
- The standby current with pd high is 158 to 276 nA at the fast corners.
- The 40-sample run of the master bench at tt is below (Master bench in mismatch).

### Master bench in mismatch

We ran the master bench at tt in 40 samples of the kit's mismatch (`signoff sim ... master
--corner tt --samples 40` with a scratch row on lock_error_pct, schematic with the estimated
wire loads of commit aae4ce1, the bench's own tone delay of 1.5 us, five runs at a time, 85
minutes). Every sample locked.

| Figure | Mean | Sigma | Range |
|---|---|---|---|
| lock_error_pct | +9.50% | 3.77% | +1.53% to +15.53% |
| Lock against the slave's ideal code, codes | +8.06 | 3.23 | +1.37 to +13.92 |
| Replica output DC over the eight steps, mV | -12.2 | 56.2 | -137.5 to +128.9 |
| Slope at the comparator, mV a code | | 41.3 | 10.3 to 175 |

- The mean sits near the nominal figure at this delay (+10.50%), so mismatch adds about 3.8%
  rms around the phase term and does not explain the spread on its own. 33 of 40 samples lie
  outside the master's own 5%, mostly because of the phase term.
- The replica's output DC passes R2's 100 mV in 3 of 40 samples (worst 137.5 mV), against
  under 6 mV without mismatch. Its hold resistors set the DC gain, and the replica otas' input
  offsets ride on it.
- The split of this sigma by device group is in the next section.

### Sigma split by device group

We ran the master bench at tt again with the kit's mismatch on one device group at a time and
`mm_ok=0` on every other kit device (schematic with the estimated wire loads, cells of commit
a73a119, which are those of aae4ce1, the bench's tone delay of 1.5 us, signoff's seeds 1 to 12
for each of the first four groups). The groups are:

- Detectors and comparator: the four peakdet cells, both holdamp stages, the StrongARM, the
  storage and kickback caps with the storage pass gates, the six coupling clamps, the input
  selection gates and the sharing switches.
- Replica: the five otas xr1 to xr5, C_r (xcrp, xcrn) and the hold resistors xrhp and xrhn.
- Divider: the six legs xrd1p to xrd1n, the tap caps xctp and xctn and the six coupling caps.
- Slave and DAC: the slave biquad (its otas, caps and input resistors), dac and bias.
- Other: the rest of cal_master (limiter, logic levels, decode, local bias gates, the vref
  follower and its divider, the comparator's clock and output gates). It had no mismatch in
  the four group runs and was run on its own afterwards in fewer samples.

| Group | Samples | lock_error_pct mean | Sigma | Sigma, codes | Replica DC sigma, mV | Replica DC worst, mV |
|---|---|---|---|---|---|---|
| Detectors and comparator | 12 | +10.59% | 0.66% | 0.56 | 0.03 | 0.3 |
| Replica | 12 | +10.83% | 1.00% | 0.85 | 30.3 | 58.1 |
| Divider | 12 | +9.38% | 2.15% | 1.83 | 0.2 | 0.6 |
| Slave and DAC | 12 | +10.18% | 0.82% | 1.15 | 0.07 | 0.5 |
| Four groups, variances added | | | 2.60% | | 30.3 | |
| Other | 9 | +11.74% | 4.83% | 4.11 | 0.9 | 2.4 |
| Five groups, variances added | | | 5.49% | | 30.3 | |
| Every device (previous section) | 40 | +9.50% | 3.77% | 3.23 | 56.2 | 137.5 |
| No mismatch | | +10.50% | | | | 0.2 |

Sigma in codes is that of the lock code less the slave's ideal code. Replica DC is the bench's
replica_dc_mv, the mean over the tested steps, and its worst is the largest magnitude over the
samples. Every sample of every group locked. The four groups took two search runs in every
sample and lay outside the master's own 5% in every one.

- The four groups do not add up. Their variances give 2.60% against 3.77% with every device
  in mismatch, about half of the variance. The rest of cal_master alone gives 4.83%, more than
  every device together, and the five groups add to 5.49%. A variance from 9 or 12 samples is
  only known to within about a factor of two either way, and the other group's is set by a
  few far samples, so the split is firm on its order and not on its sum.
- The other group is the largest term, and it moves the lock in jumps. Of its nine samples six
  lie at +10.4% to +11.7%, near the nominal figure, three at +16.0% to +17.1% (three search
  runs each) and one at +1.26% (one search run). The spread then looks like the tone-phase
  term switching with the timing of the square, and not like a Gaussian offset. The limiter
  and the logic-level stages are the likely devices, but the group was not split further.
- The divider is the largest of the four. Its mean is also 1.1% below the nominal figure, as
  is the mean with every device in mismatch. The ratio of the inner legs (near 290 um2 each,
  0.3% of rhigh mismatch a leg) accounts for only about 0.25%. The outer legs leave the sum of
  the two tap swings alone but move each tap's own 77 mV swing by about 4.5% rms against the
  other, which is a candidate. The group was not split further.
- In the slave and DAC group the slave's ideal code itself moved by 5.4 codes rms (20.2 to
  37.3), and the lock code followed it (6.5 codes rms), so the replica tracks the slave through
  the DAC's and the bias's mismatch to 1.15 codes.
- The replica's own devices give a DC sigma of 30.3 mV (one step at 65.0 mV), about 29% of the
  variance seen with every device in mismatch, while the lock moves by only 1.0% with it. No
  other group moves the replica's DC by more than 2.4 mV, so the rest of the 56.2 mV is not
  explained by any one group.
- With offset storage the detectors and the comparator add 0.56 codes rms.
- A device with `mm_ok=0` takes no random draw, so a seed gives other device values than in
  the run with every device in mismatch. The groups are independent draws, and their samples
  do not pair up with that run's.
- With `mm_ok=0` an rhigh sits at the mean of the kit's mismatch model, which is one standard
  deviation of each of its local variations (rsh, w and l) off the typical model, 0.6% more
  resistance for w=1u and l=50u. The slave's ideal code in the groups without slave mismatch
  was still the nominal 31.863.

The runs used `tools/mismatch_split.py`, a command bench that rewrites $SIGNOFF_NETLIST and the
composed decks with `mm_ok=0` outside one group, puts the replica's otas on a renamed copy of
the ota cell, and then runs the master bench unchanged. A scratch configuration gave each
group a bench such as `python3 -m tools.mismatch_split divider --centres FILE` with the master
bench's cells and a sigma row on its lock_error_pct, and we ran `signoff sim SCRATCH.toml
split_detectors split_replica split_divider split_slave --corner tt --samples 12 -j 3`. The
groups without slave mismatch ran the slave's AC sweep once and read the centres from FILE
after that, because they do not change. The search runs are the bench's own. The four groups
took 172 minutes with three runs at a time (about 10.5 minutes a sample, with other jobs on the
machine), so we ran 12 samples a group instead of 40. The other group (`mismatch_split other`,
seeds 1 to 9) took 44 minutes more.

### Tone-timed release of the detectors

We looked at the detectors' waveforms at tt with the tone delayed by 0 and 1.5 us. At 1.5 us all
four detectors do close their loops, so the spread comes from the square side. The release falls
0.2 us after a tap edge, and the detector on the rising tap follows the last 6 mV of its 200 ns
settling. It holds 9.4 to 10.1 mV above its peak, against 7.9 mV on the other tap, while the
replica's detectors hold about 7.5 mV above theirs at both delays. A detector deck on its own
showed two more terms: every detector jumps 7 to 8 mV within 100 ns of release, and on a
plateau the hold keeps creeping (8.9 to 9.9 mV at tt and 14.5 to 19.4 mV at fast_hot between 2
and 7 us after the edge), because the copy device keeps conducting with its output only 0.1 to
0.24 V below vdd.

The attempts below continue the table above. Each was run on scratch copies of the master at the
tone delays given (us), with the master bench's own deck, code sequence and lock arithmetic,
which reproduced the bench's figure at tt and 1.5 us to four decimals. None is adopted.

| Attempt | Change | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| A3 (adopted) | | 1.5: +10.50 | 0.5: +1.16, 1.0: -0.52, 1.5: +2.85 | 1.5: no crossing, -49 mV at code 53 |
| A5 | holds leave reset 0.35 us after the outputs | 1.5: +10.32 | | |
| A6 | release on a tone edge, one RC delay and a dynamic phase latch | 1.5: +0.40, 1.0: +0.57, 0.5: timestep too small | | |
| A7 | release on the first edge of the square delayed by 1.4 us (four RC stages), armed 1.3 us after det_rst | 0 to 3.5: -2.16 to -0.77 | 0.5: -4.14, 1.5: -4.31 | 0.5: +8.33, 1.5: +6.05 |
| A8 | A7 with the outputs parked on the second edge after release | 1.5: -3.67 | | 1.5: timestep too small |
| A9 | A7 with the ratio 1.5% higher | 1.5: -1.91 | 1.5: -3.67 | 0.5: +9.21 |

- A7 cut the spread at tt from 13.4% to 1.4%, but halving the largest step moved tt at 1.5 us
  from -2.12% to -2.54%. The arming point meets an edge of the delayed square there, and two
  steps released one edge later. fast_hot stayed above 5%.
- The replica's output DC stayed within 10.5 mV and the standby current near its old values.
- The master bench at fast_hot and its worst delay (1.5 us) finds no crossing today: the
  comparator still reads -49 mV at code 53, so the bench prints no lock figure there.
- The bench interpolates between the two steps that bracket the crossing, and the first step
  reads about a code high, so at tt and delay 0 the same deck gives -2.91% or -2.62% with
  other codes tested. A fit over all eight steps would be steadier. This is not changed yet.

### Error budget of the comparison

In codes at the StrongARM's input, with the slope of each corner (11.7 mV a code at tt, 34.5 at
slow_cold, 4.4 at fast_hot):

| Term | tt | fast_hot | Basis |
|---|---|---|---|
| StrongARM offset, 2.6 mV rms | 0.22 | 0.59 | first cut's six-seed figure over the slope |
| kT/C of the storage | 0.07 | 0.11 | calculated, 0.13 mV at the second stage's input |
| Charge injection at store opening | 0.002 | | measured in step 0 |
| Leakage of the storage over 70 us | 0.12 | 0.23 | drift of the comparator input with the holds in reset |
| Second stage's own offset, not stored | 0.45 | 0.7 | estimated from 0.8 mV rms, not simulated |
| Tone phase at release | about 11 (13.4%) | | measured at tt, the dominant term |
| Cusp against plateau over corners | | | about 9.8% from corner to corner |
| Large-signal and leakage loss of the replica | | about 0.5 | x near 9.5 at tt and 6.5 at fast_hot |
| Replica against slave | 0.85 and 1.15 | | lock codes rms with mismatch on the replica, or on the slave and DAC, alone (Sigma split by device group) |

Offset storage turned the comparator's offset from about nine codes into a fraction of one.
What is left is systematic and set by the peak detector's dwell, which storage cannot see
because both pairs read the same waveform shape in step 0.

## Slicer without RF, second look

- **The master's power-down rang the biquad.** When master_pd rose, nbias dipped from 282.6 to
  259.5 mV for about 40 ns. The envelope detector's gate has 0.5 pF to the RF pin, but its
  dummy gate had none, so the step became a -2.8 mV differential pulse, about -47 mV at the
  preamp output, and the biquad rang at its centre (4.5 mV in the first 5 us). The slicer,
  with no offset in a nominal run, followed the ringing and rose every 4 us (calibrating run
  continued 30 us past cal_done, tt: 7 edges). The same ringing appeared with the slicer's
  clock held off and with the tone switched off. The dummy gate now has its own 0.5 pF.
- **With the ringing gone, the slicer's kickback decided each bit.** The StrongARM kicked about
  9 mV peak to peak onto the biquad outputs with a sign that follows its decision, so bit_out
  toggled near 500 kHz. 100 kohm rhigh in series with each slicer input cut the kick at the
  biquad to 0.45 mV, and a 7.5 nA sink on one side sets a 0.75 mV idle threshold, about 1/25
  of the band-pass output at -42 dBm. With both, tt and slow_cold gave no edge in the 30 us
  after cal_done. fast_hot gave one edge and then settled at 1, for a reason not found yet.
  With the second-cut master the calib bench gives idle_edges 0 at tt and slow_cold and 1 at
  fast_hot (`signoff sim ... calib`), and the burst bench's detection deck, started from its
  operating point, gives 1 edge at tt and 2 at the other corners before the burst, while
  every corner detects cycles 5 to 8. Both are open and listed as pending.

## Slicer without RF, third look

- **At fast_hot the StrongARM decided against its threshold.** From the second clock after
  cal_done every decision was 1, with slice_p 1.4 to 1.6 mV below slice_n (calib bench at
  fast_hot, scratch copy saving the slicer nodes). The StrongARM's tail floats up to the gate
  level while it resets, so its input pair is off there and turns on at the clock edge. The
  edge pulled both gates from 0.675 to 0.255 V and raised their capacitance about twenty
  times, so behind 100 kohm the -1.55 mV before the edge was -0.03 mV 1.3 ns after it. The
  sink's own capacitance on slice_p outweighed what was left. An off copy of the sink on
  slice_n turned every decision to 0 in the same deck. Kickback hysteresis was not the cause,
  because the biquad's mean moved against the last decision (to -0.26 mV), not with it.
- **The sink drew more than 7.5 nA.** The drop across the 100 kohm input resistor was 2.0 mV at tt,
  2.8 mV at slow_cold and 1.3 mV at fast_hot, so the sink drew about 20, 28 and 13 nA.
- **The detection run's idle edges came from the same weak decision.** With its gates kicked
  to about 0.3 V the latch regenerates slowly, and the run's trapezoidal steps at reltol 1e-3
  either held lp and ln balanced near 0.6 V through the whole phase, which leaves the NOR
  latch as it was, or flipped the regeneration within one 0.4 ns step. At fast_hot the run
  starts with the NOR latch balanced at its operating point (bit_out 0.72 V), and bit_out rang
  across vdd/2 twice in the first 12 ns before it settled at 1 for the whole idle window.
  Gear at reltol 1e-4 resolved the same deck at every clock.
- **A preamp now drives the StrongARM** in place of the series resistors. It is an NMOS pair at
  1 uA a side with 340 kohm rhigh loads and 1 pF on each output, and the sink and its off copy
  sit on its outputs. At fast_hot the 1 pF holds 70% of the input 1.3 ns after the edge, and
  the kick at the biquad outputs fell from 0.44 to 0.03 mV peak to peak. In scratch copies of
  the detection deck (170 kohm loads at tt and slow_cold, 340 kohm at fast_hot), every
  decision of the 22 us idle window was 0.

| Figure (bench, schematic) | tt | slow_cold | fast_hot |
|---|---|---|---|
| idle_edges (calib) | 0 | 0 | 0 |
| Listening current, uA (calib) | 15.5 | 13.2 | 19.1 |
| idle_edges (burst, detection run) | 0 | 0 | 0 |
| cycles_ok (burst) | 4 | 4 | 4 |
| Preamp gain at 250 kHz (scratch AC deck) | 7.1 | 8.7 | 5.0 |
| Idle threshold at the preamp input, mV (same deck) | 0.66 | 0.63 | 0.69 |

The preamp raised the listening current from 13.2 to 15.5 uA at tt. Its gain divides the
StrongARM's own offset as referred to the band-pass output, but no mismatch run of the new
slicer was made.

## Whole-channel simulation time, second look

- **d_cosim doubled the time points under the carrier.** Over 2 us of steady carrier at tt the
  detection run took 34.7k points and 443 s with the logic under d_cosim, and 17.0k points and
  195 s with the logic's loaded stand-in. Removing the powered-down master saved about 40% of
  a point's cost, and reltol 1e-3 halved the points but read the envelope 5.3% low. The burst
  bench therefore calibrates in a first run with the logic under d_cosim, and detects in a
  second run that starts from its operating point with the code loaded and the logic's
  loaded stand-in, because the logic only holds code_in there.
- **The centre bench's calibrating run** took 28.1k points with a largest step of 50 ns under
  Gear at reltol 1e-4 (6.8 min for the whole bench at tt), 18.7k at reltol 1e-3 (5.4 min) and
  14.6k under trapezoidal integration at reltol 1e-3 (4.4 min). The master's lock was not yet
  shown converged against reltol, so the configuration keeps Gear at 1e-4.
- **The centre bench's response run failed its operating point at slow_cold** with the
  second-cut master (clean-clone CI run). The operating point at the calibrated code 29
  converged, but the one at the mid-scale code after `alterparam` and `reset` ended with every
  node at nan, and runs of their own at codes 31 and 32 failed in gmin and source stepping
  too. At reltol 1e-3 the operating point converges at every code tried, and at code 29 at
  slow_cold and code 30 at tt vtn agreed with the reltol 1e-4 solution within 1 nV and the
  response within 1e-7. The response deck now takes its operating point at reltol 1e-3, and
  each code gets a run of its own.
- **The burst's detection run** at reltol 1e-4 took about 37 minutes at tt. It now runs at
  reltol 1e-3, which took 2.4 times fewer points under the carrier and read the envelope 5.3%
  low (70.44 mV against 74.35 mV over 2 us of carrier at tt), so it errs toward a missed
  cycle.

## Whole-channel simulation time, third look

- **A kit buffer on the logic's clock input set 40% of a calibrating run's time points.** It
  switched on every edge of clk_slice, four million a second, and each edge cost about 45 steps
  under 1 ns at reltol 1e-4. Over the first 40 us at slow_cold the run took 10.9k points and
  137 s with the buffer, and 6.6k points and 74 s with the d_cosim bridge reading clk_slice
  directly. The bench's clock source is ideal, so the buffer modelled nothing the logic needs.
- **clk_sar and clk_slice rose at the same instant,** and the logic samples clk_sar on
  clk_slice. The input buffers' delays decided that race. Without the clock buffer, the logic
  saw each clk_sar edge one slice period later (cal_done 82.5 us after release at slow_cold
  instead of 82.0 us, code 31 instead of 30), and d_cosim stopped with a time reversal at
  tt. The decks now set clk_sar 125 ns ahead of a slice edge, which gives the buffers' old
  order without a race, and cal_done came back to 82.0 us at every corner.
- **The calibrating run holds only the blocks that act while the filter is tuned.** The bias,
  DAC and master form their own subcircuit (`tuning`), placed first in the receiver, so their
  mismatch draws do not depend on what follows. The calibrating run of the centre and burst
  benches holds `tuning` and the logic, and the response and detection runs hold the whole
  channel. The signal path loads the bias lines and vtn only at gates during calibration.
- **A checkout path with capitals failed the burst and centre benches.** ngspice lowers the case
  of a model's parameters, so d_cosim looked for the logic's image under a lower-case path and
  found none. The command benches now copy the image into their run folder and name it from
  there (tools/deck.py), as signoff already does for plain decks.
- **Trapezoidal integration at reltol 1e-3 was not taken for calibration.** It halved the
  points, but at slow_cold it found code 31 where Gear at reltol 1e-4 found 30 (and 29 with the
  whole channel and the old clock buffer), and with the tuning blocks alone it stopped with
  "timestep too small" at the end of the supply ramp.


The calibrating runs behind these notes (schematic, `signoff sim ... centre --samples 0` on
scratch copies, and the centre bench's own script with the kit's mismatch header for the
seeds). Every run shared the machine with six to eight others.

| Calibrating run | tt | slow_cold | fast_hot | Time at tt |
|---|---|---|---|---|
| whole channel, clock buffer, Gear 1e-4, 50 ns (previous CI) | 30 | 29 | 36 | 10.5 min |
| whole channel, clock buffer, trapezoidal 1e-3, 50 ns | 30 | 31 | 36 | 5.0 min |
| tuning blocks, clock buffer, Gear 1e-4, 50 ns and 10 ns | | 30 and 30 | | |
| tuning blocks, no clock buffer, skewed clk_sar, Gear 1e-4, 50 ns (adopted) | 30 | 30 | 36 | 4.1 min |
| the adopted run at 25 ns | 30 | | | 4.1 min |

At tt with mismatch seeds 1 to 4 the whole channel and the tuning blocks alone (both without
the clock buffer and with the skewed clk_sar) found the same codes (30, 34, 30 and 29) and the
same centres (237.341, 238.404, 238.514 and 243.156 kHz), in 8.6 to 9.6 min against 4.7 to 4.9
min a sample.

With the slicer preamp as well, the benches gave the figures below (schematic, `signoff sim`
at each corner with `--samples 0`, scratch copies, eight to thirteen runs on the machine).

| Figure (bench) | tt | slow_cold | fast_hot |
|---|---|---|---|
| Code, tuning blocks alone (centre) | 30 | 30 | 36 |
| Code, whole channel (calib) | 30 | 29 | 36 |
| idle_edges (calib) | 0 | 0 | 0 |
| Edges before the burst, cycles_ok (burst) | 0, 4 | 0, 4 | 0, 4 |
| Calibrating run, detection run (burst), min | 5.1, 19.4 | 5.2, about 20 | 5.3, about 20 |
| Whole calib bench, min | 11.3 | 10.5 | 11.5 |

At slow_cold the whole channel settles on code 29 and the tuning blocks alone on 30, one code
apart, on either side of the master bench's lock at 29.68. Both give a centre within 1.6% of
250 kHz.

The clean-clone CI run of e1965ab took 43.9 minutes on eight cores (86 minutes before these
changes). In it the centre bench's 43 runs were done about 23 minutes in, and the burst bench
took 18.7 to 18.8 minutes a corner. The 40 mismatch samples of the centre bench gave a worst
centre error of 12.17%, with 2 samples over 8% (9.87% and 12.17%).

## Real-number model

The model and its bench are described in `doc/model.md`. These came up while building them.

- **At a 10 ns step the model's centre read 0.098% high.** The biquad's low-pass update takes
  the new band-pass value, which keeps the loop frequency exact to second order, but the damping
  term is taken forward and moves the peak up in proportion to the step (0.040% at 5 ns, 0.024%
  at 2.5 ns at code 31, against the equation). The model runs at 2 ns, where the bench reads
  0.018% and a halved step moves the centre by 0.009%.
- **vvp carried on past a plusarg that it could not read.** The bench passed the code as
  "30.0", vvp printed a warning and swept the biquad at code 0, and the bench then failed on a
  peak at the end of its sweep. Codes are now passed as integers, and the bench fails on any
  warning from Icarus.
- **The first stage of the preamp read a 1.18 MHz pole at tt against the 5 MHz of its design.**
  The receiver deck injects in series with the detector's outputs, and the preamp's input
  capacitance loads them, so the injected voltage is not the preamp's input (0.94 of it at
  250 kHz, 0.77 at 1 MHz). The detector's pole, taken with the preamp in place, already holds
  that loading, so the model counted it twice. Referred to the preamp's own input nodes, the
  first stage gives 8.46 at 250 kHz (7.93 before) and a pole at 4.33 MHz.
- **The master's offset in codes followed the corner** (-1.72 at tt, +0.87 at slow_cold, +3.65
  at fast_hot, model bench, 4 us track). It was read from the same calibrating run as the
  transistors' code, so the model's agreement on the code checked its search and threshold,
  not the master. The model's master now follows its own equations (next section).
- **With the `.noise` estimate the slicer fires on noise alone.** The band-pass output carries
  3.80 mV rms at tt (1 kHz to 20 MHz), about 13.8 uV/sqrt(Hz) at the centre referred to the
  biquad input, against an idle threshold of 0.66 mV. Drawn into the model, this noise gives
  274 rising edges in 1 ms without RF at tt (275 at slow_cold, 248 at fast_hot), and three
  quarters of the 4 us cycles hold exactly one edge, because the noise is narrow-band at the
  subcarrier. The -50 dBm burst still gives 4 of 4. The 4-of-4 count cannot tell a burst from
  noise, so the sensitivity search reads -72 dBm at fast_hot, where a draw failed, and passes
  down to its floor of -100 dBm at tt and slow_cold. Nine tenths of the noise power between
  100 kHz and 1 MHz comes from the detector's 500 kohm gate bias resistors (xrgate and
  xrdummy, 2.5 mV rms each at the output, tt), whose thermal noise reaches the gate almost
  whole at the subcarrier, because 0.5 pF to the pin is 1.3 Mohm there. This is open and
  listed as pending.

### Model master from block runs

The model's master used to turn at the transistor search's own change of decision, and its
biquad was compared with the standalone slave at the same code, so model_agreement could not
fail (0.0084%, 0.0006% and 0.208%). It now compares the replica's swing against the divider's
square with the couplings, hold errors and stored offset of block runs at the corner (`doc/model.md`),
and model_agreement compares its calibrated centre with the receiver's response at the code
that the transistors' calibration found. The bench prints the model master's change of decision
less the slave's ideal code (`model_master_offset_codes`) beside the transistor search's
(`schematic_master_offset_codes`). Three attempts, each a `signoff sim signoff/teatunewake.toml
model --samples 0` run at each corner (schematic, 4.5 us track):

| Attempt | tt | slow_cold | fast_hot |
|---|---|---|---|
| Transistor search's change of decision, code | 30.82 | 31.13 | 37.18 |
| M1, change of decision, code | 32.04 | 26.30 | 44.09 |
| M1, centre difference, % | 3.60 | 4.93 | 9.67 |
| M2, change of decision, code | 31.43 | 32.08 | 33.93 |
| M2, centre difference, % | 2.37 | 2.39 | 2.90 |
| M3, change of decision, code | 29.70 | 30.23 | 32.39 |
| M3, centre difference, % (taken) | 0.099 | 0.050 | **4.04** |

- **M1: steady swings.** The replica run held the detectors tracking from 3.5 us to the end, and
  the couplings were read as the ratio of steady peak-to-peak swings. The replica side read
  0.509, 0.533 and 0.485 and the square side 0.541, 0.546 and 0.568. The detector input's
  capacitance depends on whether the detector is charging, so a steady swing, with the hold
  above the input most of the time, is not what a detector sees from its release.
- **M2: peaks from the release.** The replica run now resets and releases the detectors as the
  logic does (3.5 us reset, 4.5 us track, 10 us steps, released 1.2 us after a tone edge as in
  every calibrating run), and a pair's level is its mean peak above the clamp level, read as
  the shape bench reads its top. The square pair's peak rose from 20.73 to 23.18 mV at tt, and
  the couplings became 0.605 and 0.571.
- **M3: step 0's difference.** Step 0 stores the held difference of the two pairs with both on
  the square. The replica pair reads it through cz and its clamp, and peaks 0.487 mV below the
  square pair at tt (0.499 and 0.471 mV at the other corners). That difference is stored and
  so returns in every decision. The model's stored offset now holds it beside the comparator's
  threshold after the store (-0.0004, -0.0004 and -0.025 mV on the comparator deck).
- **What is left at fast_hot.** The model turns 4.8 codes below the transistors. Read on the
  master's own detectors in the replica run (scratch copy that saves the holds), a pair's hold
  error on the replica less that on the square is -1.17 mV at code 24 and -1.40 mV at code 40
  at tt, and -2.24 mV and -2.62 mV at fast_hot, where the shape bench's probes give -0.53 and
  -0.80 mV. The shape bench's plateau and cusp do not hold as the master's square and replica
  do, and the difference grows with the triangle's slope. The hold error on the master's own
  waveforms would overshoot at tt (about 32 against 30.8), so the search's own steps also move
  the change, and neither source alone predicts it.
- **tt and slow_cold meet 2% by two errors that cancel.** The model turns about one code below
  the transistors (29.70 against 30.82, 30.23 against 31.13), so it settles one code lower (29
  against 30, 30 against 31). Its gm/C per unit is fitted to the standalone slave, whose centre
  lies 1.12% and 1.15% above the receiver's at the same code (244.51 against 241.79 kHz at
  code 30), and one code is about 1.2%.
- Halving the largest step of the replica and comparator decks (2.5 ns against 5 ns) moved the
  model's change of decision by 0.001 code at tt and 0.006 code at fast_hot, and the
  comparator's threshold by under 1 nV.
- model_agreement stays pending at fast_hot with M3's 4.04%.

## Tuning master drawn

The master is drawn by `layout/cal_master.py` on klayout.db with the kit's PCells, and its leaf
cells (ota, peakdet, holdamp, strongarm) by `layout/blocks.py`. Figures here are from
`signoff run signoff/cal_master.toml` and the master bench on scratch copies.

- **LVS refuses the schematic's wire loads.** The `cparasitic` estimates in the master and
  its leaf cells count as ideal elements. We first removed them from the cells, and the demo's
  calibration at tt (schematic) then settled on code 27 and 233.7 kHz, against code 30 and
  242.5 kHz with them. The master's lock moves by three codes with a few tens of femtofarads
  spread over its nodes, so the schematic keeps its estimates, and LVS compares the layout
  with `build/lvs/cal_master.spice`, which `tools/lvs_netlist.py` writes from the same cells
  without the `cparasitic` lines.
- **The first extracted master did not lock.** The comparator's input stayed between -230 and
  -570 mV over codes 27 to 51 at tt, and with every extracted wiring capacitor removed by hand
  it crossed near code 28. The wiring on the two sides of the sensitive pairs differed by 8 to
  26 fF (ds_p 53 fF against ds_n 37 fF, rep_p 146 fF against rep_n 120 fF), and each detector
  input sees its signal through 150 fF. The pairs are now routed as mirror images with
  equalising stubs, and every pair agrees within 0.16 fF.
- **The balanced master still does not lock.** At tt the comparator's input stays near -0.79 V
  at every code from 27 to 35. Removing the extracted capacitors of the hold and detector nodes,
  or of the storage and comparator nodes, left it there, so the imbalance was not the cause. We
  ran the master bench's first search run to 60 us on the extracted netlist and on the
  schematic (scratch decks with more nodes saved). After share in step 1 the schematic's holds
  read 511.9 mV on the square side and 510.6 mV on the replica side, while the extracted ones
  read 523.3 mV and 493.6 mV. The replica's differential swing is about 15% smaller (peaks of
  -78 and +71 mV against -82 and +94 mV), because its outputs carry 140 fF of wiring against
  the schematic's 20 fF estimate on 1 pF, and the hold nodes carry 95 fF against 10 fF, which
  moves the detectors' overshoot on the square's plateau and the triangle's cusp by different
  amounts. The held difference of about 30 mV is some twenty times a code. The next cut takes
  the wiring into C_r and raises the schematic's estimates to the extracted values.

### Attempts on the extracted master

The runs below start from the drawn master of commit fa80b6e, extracted by `signoff extract
signoff/cal_master.toml cal_master`. Each debug run is the master bench's first search run
(tt, tone delay 1.5 us, step 0 then codes 28 and 36, ideal code 31.86) cut off after the second
strobe, on a scratch copy. We read the held difference d (square side less replica side, after
share) and the comparator's input before each strobe. Wiring capacitors were removed from the
extracted netlist by net group to find which of them moves the lock.

| Run (extracted unless marked) | d at 28 / 36, mV | comparator input at 28 / 36, mV |
|---|---|---|
| all wiring removed | +0.28 / -2.08 | +5.5 / +119.6 |
| as extracted (master bench, codes 27 to 35) | about +30 | about -790 at every code |
| without the wiring of the limiter (tone to sq) | +10.6 / +9.1 | -418 / -352 |
| without the wiring of lev_a and lev_b alone | +11.2 / +8.6 | -442 / -335 |
| without that of the detectors, holds and coupling nodes, the storage and comparator, or the control lines | +29 to +32 | -766 to -826 |

- **X1, C_r less its wiring.** C_r shrunk to 0.86 pF, so that with the 140 fF on each replica
  output it is 1 pF again. The comparator's input stayed between -810 and -824 mV at every code
  from 28 to 36 (first search run, with the extracted wiring copied into the schematic), so the
  replica's wiring is not the cause.
- **X2, a stronger limiter output.** lev_a and lev_b are pulled up by 0.5 uA, which lifts their
  70 fF of wiring in about 170 ns (C V / I), while the pull-down sinks several uA. Both squares
  are then low for part of that time after every edge, which shortens the replica's drive and
  not the plateaus that the square side reads. With 4 uA loads (w=16u) and the schematic's wire estimates raised
  to the extracted totals, the extracted master gave d of +8.3 / +5.1 mV and inputs of -313 /
  -164 mV, and the schematic +0.8 / -2.0 mV and -32 / +89 mV (a change near code 30). On top
  of X2, removing the wiring of cs, cr and cz gave +50 / +223 mV, and removing that of the
  control lines -141 / +80 mV. The replica-side coupling node cr carries about 17 fF to store,
  share, zero and det_rst, which are quiet while the detectors track, against cz's 10.7 fF to
  cs, which carries the same square in step 0. Step 0 therefore stores a path with a different
  attenuation from the one that the replica is read through, and about a femtofarad moves the
  lock by a code.
- **X3, quiet tracks.** X2 with every sensitive net's Metal3 track given a free track on either
  side (the master grows from 583 to 635 um tall). On the master bench (extracted, scratch copy)
  the lock was +2.54% at slow_cold and -0.68% at fast_hot, but at tt every decision was 1 over
  codes 20 to 36, with inputs of +26 to +151 mV that did not follow the code, and the bench
  timed out after 30 minutes in its third search run. The centre bench with X2's schematic in
  the channel (tone delay 0.3 us) calibrated to codes 54, 50 and 63 at tt, slow_cold and
  fast_hot, centre errors of +25.0%, +23.6% and +33.0%, so X2 and X3 were not taken.

In the clean-clone CI run of commit c7e979a the drawn master (unchanged, without X2 or X3) gave
no change of decision at any corner. Every decision was 0, over codes 28 to 52 at tt (comparator
input -760 to -787 mV), 25 to 49 at slow_cold (-229 to -344 mV) and 29 to 53 at fast_hot (-653
to -659 mV). The schematic's master bench locks at -2.91%, +0.23% and +3.65% at tone delay 0.

With the extracted master (`signoff extract signoff/cal_master.toml cal_master`, present
drawing) in the centre bench's calibrating deck, that is the tuning blocks and the logic under
d_cosim, the search railed at code 63 at every corner, with cal_done at 82 us (scratch
configuration on the code of commit bf4b29c). The centre rows therefore fail as the
specification states them, with the master extracted. The calibrating deck took 53 to 62
minutes a corner on a machine running some fifteen simulations. The whole-channel deck with
the extracted master stopped at its 40-minute limit at every corner there, and a second try
was ended after 30 minutes to free the machine for CI.

The comparison moves 0.3 to 0.4 mV of held difference a code, and the drawn master's wiring
and the tone's phase move it by several mV, by different amounts at each corner. Layout alone
does not close this. The master needs a comparison with several times the signal a code (R9)
before its extracted lock can hold, and until then the channel simulates the master's
schematic.

### Centre at the master's worst tone phase

CI runs the centre bench with the tone delayed 0.3 us. With the delay at 1.5 us, the master
bench's worst at tt, the centre bench (schematic, scratch copy of commit fa80b6e) calibrated to
code 34 and +1.67% at tt, code 28 and -2.71% at slow_cold, and code 44 and +11.43% at fast_hot.
At tt the channel moves much less with the phase than the master bench (+10.50% at this delay),
and why the two differ was not looked into. fast_hot misses 5% at this phase, so the row stays
in the pending list.

## Slicer idle threshold

Figures here are from the schematic benches and the model bench on scratch copies, except where
a scratch deck is named.

- **The slicer fired on band-pass noise.** The 0.66 mV idle threshold lay inside 4.0, 9.0 and
  1.2 mV rms of noise that is narrow-band at the subcarrier, which gave 274, 275 and 248 rising
  edges in 1 ms without RF at tt, slow_cold and fast_hot (model with the .noise estimate).
- **A larger sink on slice_p left the preamp without gain.** About 43 mV of threshold needs
  some 1.2 uA against the 2.35 uA tail. At slow_cold slice_p then idled at 0.26 V, the gain fell
  from 10.1 to 3.2, and the StrongARM's inputs sat at 0.35 V (scratch DC deck).
- **The threshold is now a drop in front of the preamp.** The sink's 20 nA flows from
  bandpass_p through 0.9 Mohm of rhigh into the pair's gate, which gives 17.6, 25.0 and
  11.3 mV at tt, slow_cold and fast_hot (scratch DC sweep). The drop follows rhigh, as the
  rhigh-loaded preamp's gain and noise do, and the pair is balanced at the threshold, so the
  StrongARM's input common mode does not move.
- **A 45 mV first cut missed every burst cycle at slow_cold.** The OTAs limit the band-pass
  output at -42 dBm to about 48 mV there (54 mV at tt, 68 mV at fast_hot, scratch transient of
  the receiver), while the model, which leaves that limit out, reads 307 mV. The drop was cut to
  25 mV at slow_cold, and the burst bench then gave 4 cycles and no idle edge at tt and
  slow_cold.
- **What is left.** With noise seed 1 the model counts no edge in 1 ms at any corner. At
  slow_cold the threshold is only 2.8 times the noise, and seeds 2 to 5 gave 0, 0, 1 and 1
  edges, or 3 to 6 with the threshold 3 sigma of mismatch lower (threshold sigma 1.9 to 2.1 mV
  in 40 kit-mismatch seeds, scratch DC deck). The model bench's listening run now ends with no
  edge at all, which its edge reader first refused.

## Tuning master, third cut: track window and phase

The logic now holds the detectors in reset for seven ticks (3.5 us) and lets them track for
nine (4.5 us), so every detector sees one whole tone period after its release transient. The
Icarus bench requires nine tracking ticks before every strobe and the store, and 26 ticks of
reset from release to the end of step 0 (47 of 47 cases on RTL and gates). The master bench
follows the same sequence.

The master bench at tt over eight tone delays (schematic, second cut's detectors and square,
`signoff sim` on scratch configurations that pass `--tone-delay`):

| Tone delay, us | 0 | 0.5 | 1.0 | 1.5 | 2.0 | 2.5 | 3.0 | 3.5 |
|---|---|---|---|---|---|---|---|---|
| 4 us track (second cut) | -2.91 | -1.96 | +0.76 | +10.50 | -2.86 | -1.92 | +0.71 | +10.48 |
| 4.5 us track | -1.96 | +0.67 | +10.24 | -1.91 | -1.88 | +0.71 | time-out | -1.89 |

- **The longer track did not remove the bad phase, it moved it.** The delay that reads about
  +10% is the one whose release falls 0.2 us after a square edge, and with the release half a
  microsecond earlier it moved from 1.5 us to 1.0 us. The run at 3.0 us stopped at its 30
  minutes on a machine running some fifteen simulations, and was not repeated.
- **A single detector does not explain it.** On the detector shape bench, released at the same
  phases (lead 0.2 us), the second cut's holds move by up to 1.5 mV over the sixteen cases at
  tt, but the sums that the master compares do not: the two square-side holds that are
  released together (p0 with p4, p1 with p5, and so on) add to 16.65 to 16.81 mV of error and
  the two replica-side holds to 15.66 to 15.74 mV, at every phase. D7, which moves by 0.9% of
  the swing on that bench, still left the master's jump (next section).
- **Nor does the replica's load step at release.** With an ideal unity buffer between each
  replica output and its coupling capacitor (diagnostic scratch copy only), the lock read
  +3.91% at 1.0 us and -7.44% at 1.5 us, against +10.24% and -1.91% without it. The buffer
  moves the lock but leaves the jump between the two delays (11.4% against 12.2%).
- **What is left** is in the master around the detectors and not yet found: the four
  detectors' charge into the shared vref at release, the share switches, and the replica's
  re-centring after each code step, which depends on where the release falls on the triangle.
- The master bench's default delay is now 1.0 us, its worst at tt with the 4.5 us track.
- The centre bench at tt, slow_cold and fast_hot with the 4.5 us track calibrated to codes 30, 31
  and 37, with centre errors of 3.29%, 0.67% and 3.13% (`signoff sim ... centre --samples 0`,
  schematic, tone delay 0.3 us), against 3.29%, 0.53% and 1.99% in the CI run of c7e979a.

## Tuning master, third cut: detectors

The detector shape bench (`benches/detector_shape.sp`, row `detector_shape`) holds sixteen
copies of one detector, each with the master's coupling capacitor, clamp, pass gates and a
holdamp as its load. Eight read the tap's square with its 200 ns edges, and eight read a
replica triangle of about 80 mV peak to peak whose current follows the same 200 ns edges, so
its cusps are as round as in the master. The copies are released at eight phases of the tone,
0.5 us apart and starting 0.2 us after a square edge, which are the phases that the master
bench's tone delays give, and each is read 4.5 us after its release. The bench prints each hold less the largest input seen
after release (from 50 ns on, past the clamp's own charge), and the spread of all sixteen in %
of the swing at the detector's input. It runs in about 35 s a corner.

The second cut's detector gives 3.66% at tt, 3.31% at slow_cold and 4.72% at fast_hot
(schematic, the bench's deck on scratch copies), against 0.3%. With the releases on the square's
edges instead (lead 0) it gave 3.68%, 3.27% and 4.38%, and halving the largest step (2 ns to
1 ns) moved tt from 3.6796% to 3.6775%. A first version of the bench drove the replica side
with a square current of 5 ns edges, which makes sharp cusps that the master never sees, and it
read the largest input from the release instant, which counts the clamp level before the
clamp's charge settles. Both were changed before any figure here was taken.

We read the waveforms of the second cut and of each attempt below. Five mechanisms set the
spread.

- **Release pedestal.** The amplifier's output is parked at vdd through the reset, so at release
  the charging copy conducts until the loop closes, and the hold jumps above a flat input. A
  detector released on a plateau keeps that jump, one released below it does not.
- **Tracking offset that follows the rectifier.** The output mirror's copy sits at the
  rectifier's gate voltage, which moves by about 90 mV a decade of charging current, so the
  balance point moves with the current. The second cut holds 5 to 9 mV above its input at tt.
- **Chasing.** The 50 um2 input device's gate capacitance ties the floating coupled node to the
  tail, which follows the hold, so the input node is dragged up behind the hold and the
  coupling ratio is only about 0.6. A 4 um2 input pair raised the swing at the detector from
  36 mV to 62 mV and took most of the phase dependence with it. The detector's offset is stored
  in step 0, so the larger offset of the small pair is not lost accuracy.
- **Logarithmic creep.** The rectifier's current cannot fall faster than its own gate node can
  rise, and each e-fold of current costs a charge of about C_out nVt on the hold, C_out being
  the capacitance of the rectifier node. A plateau's approach starts from about 1 uA and decays
  for many e-folds, while a cusp's reversal cuts the rectifier at once, so a plateau reads high
  and keeps rising with its dwell. A larger hold (4 pF), a smaller node and a long, narrow
  rectifier reduce it.
- **No cut-off when hot.** A DC sweep of the best attempt (D7) with the hold above its input
  still charged 8.5 nA at +2 mV and 0.6 nA at +20 mV at fast_hot, because the output copy
  cannot lift the rectifier's gate closer than about 0.15 V to vdd, where a hot
  transistor still conducts. Rectifiers whose sources sit one diode below vdd (D8) or whose two
  devices are stacked (D5) are off within 2 mV at fast_hot, but at slow_cold they leave the
  output stage no headroom.

Attempts, each on the shape bench with lead 0 at the three corners (schematic, scratch copies
of the cell, with the hold reset 5 mV below the clamp level from a bench source unless noted):

| Attempt | Detector | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| D0 | second cut (product) | 3.68 | 3.27 | 4.38 |
| D1 | cascoded output copies, 0.3 by 0.5 um rectifier, 4 uA tail, 1 pF | 4.16 | 3.99 | 6.55 |
| D2 | 8 uA tail, 2 pF, 0.15 by 0.5 um rectifier with a 125 nA pull-up, sourcing copy uncascoded, 8 by 0.5 um input devices | 2.04 | 1.02 | 6.68 |
| D3 | D2 with 8 by 4 um PMOS loads | 1.82 | 0.99 | 6.69 |
| D4 | D3 with a 4 pF hold | 1.33 | 0.61 | 5.21 |
| D5 | D4 with a two-device rectifier, a cascoded sourcing copy and no pull-up | 0.59 | 66.9 | 1.59 |
| D6 | D4 with a 0.15 by 2 um rectifier | 1.02 | 0.57 | 3.34 |
| D7 | D4 with a 0.15 by 4 um rectifier | 0.83 | 0.53 | 2.61 |
| D8 | D7 with the rectifier's sources one diode below vdd | 6.38 | 87.7 | 1.05 |
| D9 | D7 reset to the clamp level, with a 6.5 um cap_cmim from the reset line to the hold (`doc/attempts/peakdet_d9.spice`) | 0.92 | 0.59 | 2.57 |

D5 and D8 do not charge at slow_cold (holds 4 to 54 mV below their input). Larger tails (16 uA)
and a 2 pF or 8 pF hold with D7's rectifier read worse at every corner. D9 on the final bench
(lead 0.2 us) reads 0.90%, 0.55% and 3.40%, and its loop keeps 62, 61 and 68 degrees of phase
margin on the detector bench. D7 draws about 20 uA a detector while pd is low.

None of the attempts meets 0.3% at fast_hot, so the product keeps the second cut's detector and
the row stays pending. D7 in the master (master bench at tt, schematic, scratch copy, the
second cut's 4 us track) read -9.00%, -8.92%, -6.80%, +2.52% and -8.98% at tone delays 0, 0.5,
1.0, 1.5 and 2.0 us, and D3 read -6.59%, -5.73%, +3.32% and +3.33% at 0, 1.0, 1.5 and 3.5 us,
against -2.91% to +10.50% for the second cut. A detector that reads a plateau and a cusp alike
on its own bench therefore leaves most of the master's phase dependence in place (previous
section).

## Tuning master, third cut: square and replica

The square and the replica below were built on a scratch copy of the master and are not in the
product yet, for the reasons at the end of this section. The copy's changes to the master and its
layout script are kept as `doc/attempts/cal_master_square_servo.patch`. In that copy the
limiter's second stage ends in a NAND latch. Each mirror output (out2a, out2b) drives an
inverter with a weak, long pull-up whose threshold lies below the lowest high level of the
mirror output (0.57 V at fast_hot). The latch is set by out2b's rising edge and reset by
out2a's, so both edges of the square come from the same kind of transition in matched copies.
Each latch output drives lev_a or lev_b through an inverter, and sq_p and sq_n are NORs of
those levels with pd, so both squares rest at vss while the master is down.

The replica has a DC servo. Two degenerated sense pairs with crossed inputs read the middles of
the split hold resistors and drive the two ends of a loop filter (1.8 pF across the pair, 5.4
Mohm from each end to vcm). The filter's difference steers 0.5 uA between rin_p and rin_n, which
sit 20 kohm behind the divider's replica taps, so the correction is referred to the input and
holds at every code.

Figures below come from two scratch decks built from the cell's own sections. The limiter deck
holds the limiter and logic levels with 70 fF on lev_a, lev_b, sq_p and sq_n, and the tone of
the master bench (0 to 0.1 V through 10 kohm, 5 ns edges, 150 fF pad). The replica deck holds
the limiter, divider, replica and servo at code 32, with 150 fF coupling on each replica output
and tap, after the master bench's supply ramp. Both use the kit's corner and mismatch libraries
with the seed option that signoff writes.

### Square edges

| Corner | lev_a, lev_b 10-90% | sq_p, sq_n rise / fall | sq_p against sq_n at vdd/2 | Duty of sq_p - sq_n | Latch release margin |
|---|---|---|---|---|---|
| tt | 0.51 ns | 0.61 / 0.64 ns | 0.12 ns | 49.993% | 20.4 ns |
| slow_cold | 0.77 ns | 0.90 / 0.95 ns | 0.17 ns | 50.047% | 14.6 ns |
| fast_hot | 0.42 ns | 0.45 / 0.52 ns | 0.09 ns | 49.994% | 27.4 ns |

The same deck with the second cut's logic levels gave a lev_a rise of 134 ns at tt (123 ns at
slow_cold, 147 ns at fast_hot), 73 ns between the phases' crossings, and both squares low for
3.7% of every period. The limiter's own current with pd high is 1.26 nA at tt, 0.75 nA at
slow_cold and 32 nA at fast_hot (26 nA with the second cut's logic levels).

- **A single chain from out2a gave a duty cycle of 50.42% at tt.** The mirror output rises and
  falls over some 50 ns, and the skewed inverter switched near 0.3 V on its falling edge but
  near 0.43 V on its rising one, 18 ns apart. The latch takes its two edges from the rising
  edges of the two copies, which cross the same threshold at the same rate.
- **The set input chatters at fast_hot.** As out2b crosses the threshold slowly, set_b falls,
  rises for about 0.5 ns and falls again. The latch is already set by then and ignores it.
- **The release must come before the other copy's edge.** A release comes through the weak
  pull-up after the mirror output has fallen, and the margin in the table is the time from it to
  the other input's assertion. An overlap would hold both latch outputs high and delay one phase.

### Replica offset

| Run (tt, 40 seeds) | Output DC mean | Sigma | Worst | Change over the step 1 track, worst |
|---|---|---|---|---|
| no servo | -5.6 mV | 54.6 mV | 104.1 mV | -1.13 mV |
| servo | +1.0 mV | 7.3 mV | 20.6 mV | +3.57 mV |

The output DC is the mean of rep_p - rep_n over the last two tone periods of a 70 us run, and
the last column is the mean over 40 to 44 us less that over 36 to 40 us, which straddles step 1's
track window of the master bench.

- **The loop cannot settle faster than the replica.** The correction reaches the output
  through the replica's own pole (6.4 Mohm on 1.2 pF), and a loop that keeps its effect at
  250 kHz small adds a second slow pole, so it rings with an envelope of about twice that time
  constant. At step 1 the output is still moving by up to 3.6 mV within the track window, three
  times the change without a servo. Settling within one clk_sar period would need a switched
  scheme, such as an auto-zero with the replica's input shorted and the square restarted at
  an edge with half its amplitude for one half period. This is open.
- **Loop filter capacitors to ground started from zero.** With 3 pF from each end to vss and 10
  Mohm to vref, both ends took about 30 us to reach their level, the steering pair sat starved
  below its gate range, and the replica output swung to -220 mV after power-up. One capacitor
  across the pair lets the common mode follow within a few us.
- **Steering into the divider's 2 kohm taps needed 3 uA**, and the return mirror, whose copy
  sits at another drain voltage, then fed 1.15 uA more than the pair sank, which lifted the
  replica's input common mode by 110 mV. 20 kohm in series with the ota gates gives 10 mV of
  range on 0.5 uA, and moves the input pole to about 90 MHz.
- **An undegenerated sense pair on the full output rectified the triangle.** Its tail of 12 nA
  clipped on the 85 mV swing and left -9 mV of output DC at the nominal point. The pairs now
  read half the swing at the hold middles, degenerated by 2 Mohm.
- **One sense stage had a systematic offset of 9%.** Its mirror output sits 0.3 V below the
  diode, and with no input the filter node settled 21.9 mV above vcm (scratch DC deck, tt), which
  is 8 mV at the hold middles and 17 mV at the output. Longer devices only brought it to 5%. A
  second stage with crossed inputs on the filter's other end cancels it, and the nominal output
  DC is then +0.08 mV.

### Master bench

The master bench at tt (`signoff sim ... master --corner tt --samples 0`, schematic, tone delay
1.5 us) still locks, and every decision agreed with the sign of the comparator's input.

| Figure | Second cut | Latched square and servo |
|---|---|---|
| lock_error_pct | +10.50 | -6.82 |
| lock_code (ideal 31.86) | 40.78 | 26.08 |
| replica_dc_mv, mean (worst) | 0.25 (5.44) | -0.26 (4.32) |
| slope_mv_per_code | 14.51 | 14.56 |
| master_pd_na | 14.69 | 16.34 |

- **The lock moved by 14.7 codes.** The second cut's squares were both low for 3.7% of every
  period, which shortened the replica's drive, and the divider was centred with that loss in it.
  The servo also raises the replica's gain at 250 kHz (AC deck, code 32, against the same
  replica with the steering switched off) by 2.4% at tt, 2.0% at slow_cold and 2.4% at
  fast_hot. As an admittance that is -2.35%, -1.90% and -2.33% of the output node's capacitive
  admittance, with a conductance of -1.0%, -1.2% and -0.6%. The sense pair's gates on the hold
  middles add another 1.2% at tt. The divider's ratio has not been centred again, and the phase
  spread of the earlier attempts is still there, so the lock at the other tone delays and
  corners is not known yet.
- **Not taken yet.** The latched square and the servo change the lock by 14.7 codes at tt, so
  the divider must be centred again and the master bench run over its tone delays, corners and
  samples before the channel's calibration can use them, and the servo misses its settling.
  The drawn master would also need both, since the layout is redrawn next.
