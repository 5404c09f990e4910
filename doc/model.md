# Real-number model

The channel's real-number model is a set of SystemVerilog modules with real-valued ports in
`model/`, run by Icarus Verilog (`iverilog -g2012`). Each analog block is written as its
equations, integrated at a fixed step of 2 ns. The tuning master's decision drives `cmp` of
`rtl/cal_logic.sv` itself, so the model calibrates through the same search as the chip. The
model is baseband: the 433 MHz carrier enters as its available power at the pin, and the
detector turns that power into its envelope.

The `model` bench (`tools/model_bench.py`) takes the model's parameters from short schematic
block decks at the corner, runs the model, and holds its calibrated centre against the
transistors' calibrated centre at the same corner. The transistors' centre is the receiver's
response at the code that the tuning blocks and the logic found, taken as the centre bench takes
it. No model parameter is read from that calibrating run.

## Blocks

| Module | Ports (real unless noted) | Equation |
|---|---|---|
| `envelope_detector` | `tick` (logic), `rf_power` in W, `envelope` in V | one pole at `DETECTOR_POLE_HZ` on `DETECTOR_GAIN * rf_power` |
| `preamp` | `tick` (logic), `in`, `out` | two stages, each a coupling high-pass, `limit * tanh(gain * x / limit)` and a low-pass |
| `biquad` | `tick` (logic), `in`, `code[5:0]` (logic), `bandpass`, `lowpass` | two integrators at `(52 + code) * BIQUAD_GM_C_PER_UNIT`, damped for `BIQUAD_QUALITY`, peak gain `BIQUAD_PEAK_GAIN` |
| `slicer` | `tick`, `clock` (logic), `in`, `bit_out` (logic) | `SLICER_GAIN * (in - SLICER_OFFSET)` through one pole, sign taken on the rising clock edge |
| `tuning_master` | `code[5:0]`, `strobe`, `power_down`, `cmp` (all logic) | on `strobe`, `cmp` is the sign of the held difference below, low while powered down |
| `channel_model` | top | clocks and reset as in `benches/harness.inc`, `cal_logic`, the blocks above, the keyed source |
| `biquad_response` | top | sine sweep of `biquad` at one code, read by correlation over whole cycles |

The slicer is clocked by `clk_slice AND cal_done`, as in the receiver.

The master compares two held levels at every strobe. A shared pair of detectors holds the mean
of its two peaks above the clamp level, which is a quarter of the differential peak-to-peak swing
at its inputs. With the replica's differential drive d, the divider's ratio K, the replica's
swing gain G per DAC unit and the couplings c_s and c_r from the nodes to the detector inputs,
the held difference is

    D(code) = d/4 * (c_r * G * (52 + code) - c_s * K) + MASTER_HOLD_SHAPE_ERROR - MASTER_STORED_OFFSET

and `cmp` is high when D is positive, that is when the replica's swing is the larger. The hold
shape error is what a pair holds on the replica's cusps less what it holds on the square's
plateaus. The stored offset is what step 0 stores (both pairs reading the square) plus the
comparator's own threshold after that store. The module prints the code at which D crosses
zero (`model_master_change_code`) when it starts.

## Parameters

The bench writes `parameters.json` and `model_parameters.svh` (one `` `define `` each) into its
run folder. The model does not build without that file.

| Parameter | Deck | How it is read | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| `BIQUAD_GM_C_PER_UNIT`, 1/s | `master_ac.sp` | slave centre at all 64 codes, fitted as a line through zero units in log frequency | 18734 | 19270 | 18503 |
| worst misfit of that line, % | | | 0.48 | 0.52 | 1.06 |
| `BIQUAD_QUALITY` | `master_ac.sp` | centre over -3 dB bandwidth at the calibrated code | 4.321 | 4.329 | 4.338 |
| `BIQUAD_PEAK_GAIN` | `master_ac.sp` | largest point of that sweep | 0.980 | 0.998 | 0.956 |
| `MASTER_DRIVE`, mV | `model_replica.sp` | peak-to-peak differential at the replica's input over each track | 23.25 | 20.91 | 25.58 |
| `MASTER_DIVIDER_RATIO` | `model_replica.sp` | peak-to-peak of the comparison taps over that of the replica's input | 6.590 | 6.594 | 6.584 |
| `MASTER_GAIN_PER_UNIT` | `model_replica.sp` | replica output over input, peak to peak, at codes 24 and 40, a line through zero units | 0.08561 | 0.08862 | 0.08291 |
| worst misfit of that line, % | | | 0.02 | 0.20 | 0.25 |
| `MASTER_SQUARE_COUPLING`, `MASTER_REPLICA_COUPLING` | `model_replica.sp` | four times a pair's mean peak above the clamp level over the differential swing at its source | 0.605, 0.571 | 0.613, 0.553 | 0.613, 0.584 |
| `MASTER_HOLD_SHAPE_ERROR`, mV | `detector_shape.sp` | mean over the release phases of a pair's hold error on the cusp less that on the plateau | -0.525 | -0.414 | -0.798 |
| `MASTER_STORED_OFFSET`, mV | `model_replica.sp`, `model_comparator.sp` | replica pair less square pair on the square in step 0, plus the comparator's threshold after the store | -0.487 | -0.500 | -0.496 |
| `DETECTOR_GAIN`, V/uW | `model_frontend.sp` | envelope step at -50 dBm through the L-match, loaded by the preamp | 1.224 | 1.789 | 0.685 |
| `DETECTOR_POLE_HZ`, MHz | `model_frontend.sp` | 63% rise time of the -42 dBm envelope step | 0.908 | 0.633 | 1.474 |
| `PREAMP_FIRST_GAIN`, `PREAMP_SECOND_GAIN` | `model_receiver.sp` | peak of each stage's AC ratio at the calibrated code, the first from the preamp's own input nodes | 8.49, 2.71 | 10.82, 3.59 | 5.96, 1.81 |
| `PREAMP_FIRST_LIMIT`, `PREAMP_SECOND_LIMIT`, mV | `model_frontend.sp` | half the output swing for a 0.3 V step either way | 834, 213 | 811, 246 | 651, 163 |
| high-pass of each stage, kHz | `model_receiver.sp` | -3 dB below the peak | 5.87, 5.79 | 3.84, 3.79 | 9.95, 9.77 |
| low-pass of each stage, MHz | `model_receiver.sp` | -3 dB above the peak | 4.33, 3.13 | 3.43, 2.21 | 6.02, 4.78 |
| `SLICER_GAIN`, `SLICER_POLE_HZ` (kHz) | `model_receiver.sp` | slicer preamp ratio at 100 Hz and its -3 dB point | 7.52, 482 | 9.65, 331 | 5.15, 773 |
| `SLICER_OFFSET`, mV | `model_receiver.sp` | operating-point difference of the slicer preamp outputs over its gain | 17.9 | 25.9 | 11.3 |
| `NOISE_FILTER_INPUT`, uV/sqrt(Hz) | `model_noise.sp` | band-pass output noise density at the centre over the biquad's gain there | 13.8 | 29.4 | 4.29 |

The slicer's offset is the idle threshold, the drop of the sink's 20 nA on the rhigh between
`bandpass_p` and its preamp gate. The bench reads it at the preamp's idle point, where the input
pair is slightly compressed, so it comes out up to 4% above the threshold that a DC sweep of the
preamp finds (17.6, 25.0 and 11.3 mV). That rhigh and the pair's gate capacitance add a pole in
front of the preamp, which is why the slicer's pole lies below the load's own. The StrongARM's own
offset is taken as 0, because a corner run draws no mismatch. The detector gain is taken at
-50 dBm, where the stretch row is read. At -42 dBm the detector is 7% under square law at tt
(1.136 V/uW), and the model, which is square law throughout, reads high above -50 dBm.

The master's parameters come from two decks and the shape bench. `model_replica.sp` runs the
master with the bias, the DAC and the slave's load on vtn. Both pairs read the square until
28 us, as in step 0, and the replica then runs at code 24 and, from 48 us, at code 40. The
detectors are reset for 3.5 us of every 10 us and released 1.2 us after a tone edge, the phase
of every calibrating run, which the bench checks on the calibrating run's strobes. Each stretch
is read over its last two tracks. `model_comparator.sp` holds the master's preamplifier, storage
capacitors and StrongARM. It stores with equal holds, then ramps the replica's holds from 1 mV
below the square's to 1 mV above, with a strobe every microsecond, and the threshold lies
between the last low and the first high decision. The hold shape error is the mean over the
detector shape bench's phases, because its pairs move by only 0.08 to 0.46 mV over them.
Halving the two decks' largest step (2.5 ns) moved the change of decision by 0.006 code at
most.

## Transistors against the model

The transistors' calibration is the calibrating run of the centre and burst benches (bias, DAC,
master and logic under d_cosim), and their centre is the receiver's AC response from the preamp
input at the code that it found (`centre_ac.sp`, as in the centre bench). The model's centre is
its biquad's response at its own calibrated code. Figures from `signoff sim
signoff/teatunewake.toml model --corner CORNER --samples 0` on the code of commit bf4b29c,
schematic:

| Figure | Source | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Change of decision less the slave's ideal code, codes (`schematic_master_offset_codes`) | schematic | -1.04 | +1.63 | +4.19 |
| Change of decision less the slave's ideal code, codes (`model_master_offset_codes`) | model | -2.16 | +0.73 | -0.60 |
| Calibrated code | schematic | 30 | 31 | 37 |
| Calibrated code | model | 29 | 30 | 32 |
| Calibrated centre, kHz | schematic | 241.79 | 251.66 | 257.83 |
| Calibrated centre, kHz | model | 241.55 | 251.54 | 247.42 |
| Centre difference, % (`centre_diff_pct`, at most 2) | both | 0.099 | 0.050 | **4.04** |
| Burst at -50 dBm, cycles 5 to 8 with one edge (`cycles_ok_50dbm`, stretch) | model | 4 | 4 | 4 |
| Burst at -42 dBm, the same count | model | 4 | 4 | 4 |
| cal_done after reset release, us | both | 82.0 | 82.0 | 82.0 |

The model misses 2% at fast_hot, where it turns 4.8 codes below the transistor search, and the
row is pending. The shape bench's plateau and cusp probes give a pair's hold error on the cusp
less that on the plateau of -0.80 mV there, while the master's own detectors hold -2.2 to
-2.6 mV on the master's square and replica (scratch copy of the replica run that saves the
holds). At tt and slow_cold the model turns about one code
below the transistors and settles one code lower, and its gm/C per unit, fitted to the
standalone slave, puts its centre about 1.1% above the receiver's at the same code. The two
errors cancel there, so the small differences at those corners do not show that the model
predicts the code. The attempts are in `doc/design_notes.md` (Model master from block runs).

## Step

The biquad's low-pass update takes the new band-pass value (semi-implicit Euler), and the
damping term is taken forward, which moves the peak up by a first-order amount. At code 31 the
centre read 0.098% high at 10 ns, 0.040% at 5 ns and 0.024% at 2.5 ns against the equation. At
2 ns it reads 0.018% high, and the bench runs the sweep again at 1 ns on every run: the centre
moved by 0.009% at every corner, against the 0.2% that a tenth of the 2% margin allows. The
other blocks are first-order and use the exact exponential factor, which holds at any step.

## Noise

ngspice's devices are silent in transient, so the model's noise is an estimate from a `.noise`
run of the receiver at the calibrated code. The density at the band-pass output's centre is
referred to the biquad input and drawn as white Gaussian samples from seed 1. The slicer
preamp's own noise is left out. Figures from the model bench runs of commit bf4b29c:

| Figure | Source | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Band-pass output noise, 1 kHz to 20 MHz, mV rms | schematic (.noise) | 3.77 | 8.18 | 1.19 |
| Band-pass output noise before the burst, mV rms | model | 4.00 | 8.84 | 1.23 |
| Rising slicer edges in 1 ms, no RF (`false_edges_1ms`) | model | 0 | 0 | 0 |
| 4 us cycles with exactly one edge, no RF, % | model | 0 | 0 | 0 |
| Burst at -50 dBm with noise, cycles 5 to 8 | model | 4 | 4 | 4 |
| Lowest level from -30 dBm in 2 dB steps with 4 of 4 (`sensitivity_dbm`) | model | -58 | -60 | -54 |

The noise is narrow-band at the subcarrier, so it fires a slicer whose threshold lies inside
it. The idle threshold stands at 4.5, 2.9 and 9.2 times the model's band-pass noise at tt,
slow_cold and fast_hot. At slow_cold it cannot go higher, because the OTAs limit the band-pass
output there to about 48 mV at -42 dBm in the schematic, where the model, which leaves those
limits out, reads 307 mV. Noise seeds 2 to 5 give 0, 0, 1 and 1 edges in 1 ms at slow_cold with
the threshold set to the DC sweep's 25.0 mV, so the 0 of seed 1 is not a rate of zero. The
sensitivity search ends where the burst, after the slicer's pole, no longer reaches the
threshold.

At tt, 100 kHz to 1 MHz, nine tenths of the band-pass output's noise power comes from the
detector's gate bias resistors (xrgate and xrdummy, 500 kohm rhigh, 2.5 mV rms each at the
output). At the subcarrier the gate sees the resistor through 0.5 pF to a pin that is about
100 ohm there, so nearly all of its 91 nV/sqrt(Hz) reaches the gate, and the detector and
preamp gain it like a signal. The detector devices' own noise follows (0.75 mV rms each).

## Running it

`signoff sim signoff/teatunewake.toml model --corner tt --samples 0` runs the whole bench, in
about 9 to 9.5 minutes at a corner on one core with other runs on the machine (about 3 min of
it the calibrating run and 2.4 min the replica run). By hand, with a parameter file in `RUN`:

```
iverilog -g2012 -gno-specify -I RUN -s channel_model -o channel_model.vvp model/*.sv rtl/cal_logic.sv \
    $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v \
    $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
vvp -n channel_model.vvp +rf_dbm=-50 +edges=edges.dat
vvp -n channel_model.vvp +quiet +idle_us=1000 +noise_seed=1 +edges=listening.dat
```

`+rf_dbm` sets the burst level, `+quiet` leaves the carrier off, `+idle_us` sets the wait from
cal_done to the burst (22 us unless given) and `+noise_seed` turns the noise on. `-DMODEL_STEP`
sets the step in seconds. The run prints its figures as `model_NAME = value` lines, and writes
each change of bit_out to the edges file.

## Long sweeps

`make model-sweep` runs `tools/model_sweep.py`, which is too long for CI. It takes each corner's
parameters from a model bench run folder (`spec/model/CORNER` under signoff's out folder), runs
the bench at the three corners first unless `RUNS=build/signoff/teatunewake` names a CI build's,
and writes `doc/model_sweep.md`, `doc/plots/sensitivity.png` and a table of every run in
`build/model_sweep/`. It sweeps the burst level at every corner with and without noise and takes
40 mismatch samples at tt, for which `+master_offset_shift` (codes) and `+slicer_offset_shift_mv`
add to the compiled offsets. Without these plusargs the model runs exactly as the bench runs it.

## Not modelled

- The master's dependence on the tone's phase at the release, its slow first step and the
  replica's drift after each code step. The model master reads its swings at one release phase,
  that of every calibrating run.
- The detector's compression above -50 dBm, the OTAs' own limits and the biquad's input
  coupling (50 kHz).
- The StrongARM's offset under mismatch and its kickback.
