# Real-number model

The channel's real-number model is a set of SystemVerilog modules with real-valued ports in
`model/`, run by Icarus Verilog (`iverilog -g2012`). Each analog block is written as its
equations, integrated at a fixed step of 2 ns. The tuning master's decision drives `cmp` of
`rtl/cal_logic.sv` itself, so the model calibrates through the same search as the chip. The
model is baseband: the 433 MHz carrier enters as its available power at the pin, and the
detector turns that power into its envelope.

The `model` bench (`tools/model_bench.py`) takes the model's parameters from short schematic
decks at the corner, runs the model, and holds its calibrated centre against the transistors'
own calibration at the same corner.

## Blocks

| Module | Ports (real unless noted) | Equation |
|---|---|---|
| `envelope_detector` | `tick` (logic), `rf_power` in W, `envelope` in V | one pole at `DETECTOR_POLE_HZ` on `DETECTOR_GAIN * rf_power` |
| `preamp` | `tick` (logic), `in`, `out` | two stages, each a coupling high-pass, `limit * tanh(gain * x / limit)` and a low-pass |
| `biquad` | `tick` (logic), `in`, `code[5:0]` (logic), `bandpass`, `lowpass` | two integrators at `(52 + code) * BIQUAD_GM_C_PER_UNIT`, damped for `BIQUAD_QUALITY`, peak gain `BIQUAD_PEAK_GAIN` |
| `slicer` | `tick`, `clock` (logic), `in`, `bit_out` (logic) | `SLICER_GAIN * (in - SLICER_OFFSET)` through one pole, sign taken on the rising clock edge |
| `tuning_master` | `code[5:0]`, `strobe`, `power_down`, `cmp` (all logic) | on `strobe`, `cmp = (52 + code - MASTER_OFFSET_CODES) * gm/C > 2 pi 250 kHz`, low while powered down |
| `channel_model` | top | clocks and reset as in `benches/harness.inc`, `cal_logic`, the blocks above, the keyed source |
| `biquad_response` | top | sine sweep of `biquad` at one code, read by correlation over whole cycles |

The slicer is clocked by `clk_slice AND cal_done`, as in the receiver. The master's offset is
carried as codes, because the replica, the peak detectors and the stored offsets all come down
to one threshold on the code.

## Parameters

The bench writes `parameters.json` and `model_parameters.svh` (one `` `define `` each) into its
run folder. The model does not build without that file.

| Parameter | Deck | How it is read | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| `BIQUAD_GM_C_PER_UNIT`, 1/s | `master_ac.sp` | slave centre at all 64 codes, fitted as a line through zero units in log frequency | 18734 | 19270 | 18503 |
| worst misfit of that line, % | | | 0.48 | 0.52 | 1.06 |
| `BIQUAD_QUALITY` | `master_ac.sp` | centre over -3 dB bandwidth at the calibrated code | 4.321 | 4.329 | 4.338 |
| `BIQUAD_PEAK_GAIN` | `master_ac.sp` | largest point of that sweep | 0.980 | 0.998 | 0.956 |
| `MASTER_OFFSET_CODES` | `model_cal.sp` | where the master's comparator input crosses zero between the search's last low and first high code, less the slave's ideal code | -1.72 | 0.87 | 3.65 |
| `DETECTOR_GAIN`, V/uW | `model_frontend.sp` | envelope step at -50 dBm through the L-match, loaded by the preamp | 1.224 | 1.789 | 0.685 |
| `DETECTOR_POLE_HZ`, MHz | `model_frontend.sp` | 63% rise time of the -42 dBm envelope step | 0.908 | 0.633 | 1.474 |
| `PREAMP_FIRST_GAIN`, `PREAMP_SECOND_GAIN` | `model_receiver.sp` | peak of each stage's AC ratio at the calibrated code, the first from the preamp's own input nodes | 8.49, 2.71 | 10.82, 3.59 | 5.96, 1.81 |
| `PREAMP_FIRST_LIMIT`, `PREAMP_SECOND_LIMIT`, mV | `model_frontend.sp` | half the output swing for a 0.3 V step either way | 834, 213 | 811, 246 | 651, 163 |
| high-pass of each stage, kHz | `model_receiver.sp` | -3 dB below the peak | 5.87, 5.79 | 3.84, 3.79 | 9.95, 9.77 |
| low-pass of each stage, MHz | `model_receiver.sp` | -3 dB above the peak | 4.33, 3.13 | 3.43, 2.21 | 6.02, 4.78 |
| `SLICER_GAIN`, `SLICER_POLE_HZ` (kHz) | `model_receiver.sp` | slicer preamp ratio at 100 Hz and its -3 dB point | 7.52, 482 | 9.65, 331 | 5.15, 773 |
| `SLICER_OFFSET`, mV | `model_receiver.sp` | operating-point difference of the slicer preamp outputs over its gain | 17.9 | 25.9 | 11.3 |
| `NOISE_FILTER_INPUT`, uV/sqrt(Hz) | `model_noise.sp` | band-pass output noise density at the centre over the biquad's gain there | 13.8 | 30.0 | 4.21 |

The slicer's offset is the idle threshold, the drop of the sink's 20 nA on the rhigh between
`bandpass_p` and its preamp gate. The bench reads it at the preamp's idle point, where the input
pair is slightly compressed, so it comes out up to 4% above the threshold that a DC sweep of the
preamp finds (17.6, 25.0 and 11.3 mV). That rhigh and the pair's gate capacitance add a pole in
front of the preamp, which is why the slicer's pole lies below the load's own. The StrongARM's own
offset is taken as 0, because a corner run draws no mismatch. The detector gain is taken at
-50 dBm, where the stretch row is read. At -42 dBm the detector is 7% under square law at tt
(1.136 V/uW), and the model, which is square law throughout, reads high above -50 dBm.

## Transistors against the model

The transistors' calibration is the calibrating run of the centre and burst benches (bias,
DAC, master and logic under d_cosim), and their centre is the slave's AC response at the code
that it found. Figures from `signoff sim signoff/teatunewake.toml model --corner CORNER
--samples 0`, schematic:

| Figure | Source | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Calibrated code | schematic | 30 | 30 | 36 |
| Calibrated code | model | 30 | 30 | 36 |
| Calibrated centre, kHz | schematic | 244.513 | 251.535 | 258.662 |
| Calibrated centre, kHz | model | 244.534 | 251.537 | 259.199 |
| Centre difference, % (`centre_diff_pct`, at most 2) | both | 0.0084 | 0.0006 | 0.208 |
| Burst at -50 dBm, cycles 5 to 8 with one edge (`cycles_ok_50dbm`, stretch) | model | 4 | 4 | 4 |
| Burst at -42 dBm, the same count | model | 4 | 4 | 4 |
| cal_done after reset release, us | both | 82.0 | 82.0 | 82.0 |

The fast_hot difference is the misfit of the gm/C line at code 36. Codes agree at every corner,
but the master's offset comes from the same calibrating run, so the agreement of the codes
shows the model's search and its threshold, not an independent prediction of the master. The
master bench's own lock codes at tone delay 0 (29.40, 29.68 and 36.16 in
`doc/design_notes.md`) lie within 0.24 code of the change found here less half a code (29.64,
29.87 and 36.14).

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
preamp's own noise is left out.

| Figure | Source | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Band-pass output noise, 1 kHz to 20 MHz, mV rms | schematic (.noise) | 3.80 | 8.22 | 1.19 |
| Band-pass output noise before the burst, mV rms | model | 4.03 | 9.04 | 1.23 |
| Rising slicer edges in 1 ms, no RF (`false_edges_1ms`) | model | 0 | 0 | 0 |
| 4 us cycles with exactly one edge, no RF, % | model | 0 | 0 | 0 |
| Burst at -50 dBm with noise, cycles 5 to 8 | model | 4 | 4 | 4 |
| Lowest level from -30 dBm in 2 dB steps with 4 of 4 (`sensitivity_dbm`) | model | -58 | -60 | -54 |

The noise is narrow-band at the subcarrier, so it fires a slicer whose threshold lies inside
it. The idle threshold stands at 4.4, 2.8 and 9.2 times the model's band-pass noise at tt,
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
5.4 to 7.3 minutes at a corner on one core with other runs on the machine (3.0 to 4.1 min of
it the calibrating run). By hand, with a parameter file in `RUN`:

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

- The master's dependence on the tone's phase at the release and its slow first step.
- The detector's compression above -50 dBm, the OTAs' own limits and the biquad's input
  coupling (50 kHz).
- The StrongARM's offset under mismatch and its kickback.
