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
