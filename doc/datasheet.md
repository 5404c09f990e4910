# teatunewake datasheet

teatunewake is an on-off-keyed wake-up receiver channel on IHP SG13G2. A square-law NMOS
envelope detector with a matched dummy branch feeds a two-stage resistor-loaded preamp, which
drives a Tow-Thomas band-pass biquad of ten weak-inversion OTA cells at 250 kHz. A StrongARM,
behind a resistor-loaded preamp with an idle threshold of 11 to 25 mV over the corners, slices
the band-pass output at 2 MHz. At power-up a tuning master compares the swing of a replica
integrator, driven by the limited calibration tone, with the swing of the tone itself, and a
six-step successive-approximation search sets the shared tail-current DAC.

```
 rf_in ─ envdet ─┬─ preamp (2 stages, AC coupled) ─ biquad (band-pass) ─ StrongARM ─ bit_out
   dummy branch ─┘                                     ▲                 (clk_slice AND cal_done)
                                                       │ OTA tails
 iref ─ bias ─ dac (52 + code units) ──────────────────┤
                  ▲ code[5:0]                          │
 cal_tone ─ limiter ─ 1/K ─ replica integrator ─ peak detectors ─ StrongARM ─┐ cmp
                                                                             │
 clk_slice, clk_sar, rst_n, code_in, code_load ── cal_logic (search, power-down) ◄┘
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 V to 1.32 V), -20 C to 85 C |
| rf_in | input | 433 MHz from the off-chip L-match (series 368 nH with Q of 20, shunt 157 fF, 150 fF pad) |
| iref | input | 1 uA reference, sunk by the bias cell (sits at 0.38 V to 0.70 V over the corners) |
| clk_slice | input | 2 MHz, slicer strobe and the logic's clock |
| clk_sar | input | 100 kHz, one search step a period |
| rst_n | input | low resets the logic; its release starts a calibration |
| cal_tone | input | 250 kHz square, 0 V to 0.1 V through 10 kohm |
| code_in[5:0], code_load | input | a stored code; while code_load is high it is loaded, the search ends and the master powers down, and it is kept after code_load falls until reset |
| bit_out | output | sliced bit stream, clocked once cal_done is high |
| code[5:0] | output | tuning code |
| cal_done | output | high once the search has ended or a code was loaded |

## Operation

After rst_n rises, the logic synchronises clk_sar into the clk_slice domain. Each synchronised
edge starts a step of twenty 500 ns ticks. The master first settles for one whole clk_sar
period. In step 0 (zero high) both detector pairs read the limited tone, and the preamplifier
ahead of the master's StrongARM stores their held difference at ticks 16 and 17 (store high).
In steps 1 to 6 the trial bit is set at tick 0, the detectors and coupling capacitors are reset
during ticks 0 to 6 and track during ticks 7 to 15, which is one tone period and a tick for the
release to settle. From tick 16 the detectors are off and each pair's two hold capacitors are
shorted together, so each holds the mean of its two peaks. The StrongARM compares the two
means at tick 17, and the trial bit is cleared if the replica's swing is the larger. After step
6 cal_done rises, the master is powered down and the slicer's clock starts. The search ends
82 us after rst_n rises with the bench clocks (calib bench, schematic, every corner, CI).

| Calibration register | Reset value | Description |
|---|---|---|
| code[5:0] | 100000 | trial or final code, drives the DAC |
| step | 0 | search step, 0 to 6 |
| tick | 0 | 500 ns tick within a step, 0 to 31 |
| done | 0 | drives cal_done and the master's power-down |

A stored code can replace the search. While code_load is high, code_in is loaded into the code
register on the next clk_slice edge, cal_done rises and the master is powered down, so the
channel listens at once. The loaded code is kept after code_load falls, until the next reset.

Once cal_done is high the master draws only leakage (14.4 nA at tt 15 to 20 us after
power-down, master bench, schematic), its bias lines are clamped to their off rails, and its
comparator output cmp is held low. The slicer's clock is the AND of clk_slice and cal_done,
so the StrongARM does not fire during calibration.

The slicer's preamp sees the positive band-pass output less the drop of a 20 nA sink on
0.9 Mohm of rhigh, so a silent filter gives 0. That idle threshold is 17.6, 25.0 and 11.3 mV at
tt, slow_cold and fast_hot (schematic, DC sweep of a scratch deck). It follows rhigh, as the
preamp's gain and noise do.

## Results

Each figure names its view and its run. The views are the schematic (hand-written SPICE with
junction areas and estimated wire loads, ngspice 45, the logic's Yosys netlist under d_cosim),
the extracted master (its layout through Magic, capacitance only, the other cells from their
schematics) and the model (the real-number model in Icarus with the corner's parameters taken
from the schematic). The runs are:

- CI: the clean-clone `.ci/run` of commit c7e979a (both configurations, whole, 4 us track).
- track: `signoff sim` runs of each bench at each corner (`--samples 0`) on the schematic with
  the detectors reset for 3.5 us and tracking for 4.5 us, before commit 8acfcca.
- CI2: the clean-clone `.ci/run` of commit 8acfcca (both configurations, whole, 4.5 us track).
- master: the master bench (`signoff sim signoff/teatunewake.toml master`) at tone delay 0 on
  the master of commit e1965ab, which is unchanged since.
- model: the model bench (`signoff sim signoff/teatunewake.toml model --samples 0`) at each
  corner on the code of commit bf4b29c.
- sweep: `make model-sweep` on the model bench's folders of that model run
  (`doc/model_sweep.md`).
- extracted: the centre bench's calibrating deck at each corner with the master's extracted
  netlist in place of its schematic, on the code of commit bf4b29c (scratch configuration).

| Figure (bench) | Limit | View | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|---|
| Centre error after calibration, % (centre) | at most 5 | schematic | 3.29 | 0.67 | 3.13 | CI2 |
| Centre error after calibration, master extracted (calibration of the centre bench) | at most 5 | extracted | **fails**, the search rails at the top code (63) | **fails**, the same | **fails**, the same | extracted |
| Calibrated code (centre) | unrailed | schematic | 30 | 31 | 37 | CI2 |
| Uncalibrated centre error at code 32, % (centre) | printed | schematic | 0.95 | 1.87 | 2.56 | CI |
| Centre error in 40 mismatch samples, worst, % (centre) | at most 8 | schematic | **12.44** (2 of 40 over 8) | | | CI2 |
| Centre error in 40 mismatch samples of the model, worst, % | at most 8 | model | **-10.54** (5 of 40 over 8) | | | sweep |
| Rejection at 125 kHz / 500 kHz, dB (centre) | at least 12 | schematic | 15.8 / 17.4 | 15.7 / 17.4 | 17.2 / 16.2 | CI |
| DAC range down / up from code 32, % (dac) | at least 35 | schematic | 37.8 / 36.3 | 37.8 / 36.2 | 37.4 / 36.0 | CI |
| Largest DAC step, % (dac) | at most 2 | schematic | 1.91 | 1.90 | 1.87 | CI |
| cal_done after reset release, us (calib) | at most 100 | schematic | 82.0 | 82.0 | 82.0 | CI |
| Calibrated code, whole channel (calib) | unrailed | schematic | 30 | 31 | 37 | track |
| Listening current, uA (calib) | at most 25 at tt | schematic | 15.5 | 13.2 | 19.0 | CI |
| Slicer edges after cal_done, no RF (calib) | 0 | schematic | 0 | 0 | 0 | CI |
| Burst at -42 dBm, cycles 5 to 8 with one edge (burst) | 4 | schematic | 4 | 4 | 4 | CI |
| Burst at -50 dBm, the same count (model) | 4, stretch | model | 4 | 4 | 4 | model |
| Sensitivity with the noise estimate, dBm (model) | printed | model | -58 | -60 | -54 | model |
| Sensitivity in 1 dB steps, without / with noise, dBm | printed | model | -58 / -58 | -60 / -60 | -55 / -55 | sweep |
| Rising slicer edges in 1 ms without RF, with noise (model) | printed | model | 0 | 0 | 0 | model |
| Calibrated centre, model against the receiver at the transistors' code, % (model) | at most 2 | model and schematic | 0.099 | 0.050 | **4.04** | model |
| Master lock against the slave's ideal code, % (master) | within 5 | schematic | -2.91 | +0.23 | +3.65 | master |
| Master lock, % (master) | within 5 | extracted | **no lock** (cmp 0 at codes 28 to 52, input -760 to -787 mV) | **no lock** (cmp 0 at codes 25 to 49, input -229 to -344 mV) | **no lock** (cmp 0 at codes 29 to 53, input -653 to -659 mV) | CI |
| CMFB phase margin, deg (ota) | at least 45 | schematic | 58.1 | 61.6 | 55.6 | CI |
| Peak detector phase margin, deg (detector) | at least 45 | schematic | 56.1 | 60.1 | 53.9 | CI |
| Logic bench failures, unknown outputs after reset (logic) | 0 | RTL and gates, Icarus | 0, 0 | | | CI |
| Setup / hold slack of the routed logic, ns (flow) | at least 0 | slow and fast Liberty, 5% derate | 398.4 / 0.105 | | | CI |

Bold figures miss their limit. The centre error under mismatch, the centre error with the
master extracted, the master's lock on the extracted netlist and the model's agreement at
fast_hot are open, with their attempts, in `doc/design_notes.md` and `signoff/pending`. At tt
and slow_cold the model settles one code below the transistors, and its slave-fitted gm/C puts
its centre about 1.1% above the receiver's, so the two errors cancel there (`doc/model.md`).
The master bench's schematic lock also moves with the tone's phase, from -1.96% to +10.24% at
tt over seven of eight delays with the 4.5 us track (track). The model's mismatch samples draw
only the master's and the slicer's offsets, from spreads measured on the schematic.

The noise is an estimate. ngspice's devices are silent in transient, so the model injects the
front end's and biquad's input-referred noise from `.noise` at the corner as seeded samples. At
slow_cold the slicer's idle threshold is only 2.9 times that noise (model run), and of noise
seeds 2 to 5 two gave one false edge in a millisecond (scratch model runs before the model
master took its comparison from block runs). The sensitivity is the same with
and without the noise, because the threshold sits above it. The model leaves out the OTAs'
output limit, so it reads high at slow_cold.

![Band-pass response at each corner's calibrated code](plots/biquad_corners.png)

![Calibration code sequence at each corner](plots/calibration_codes.png)

![Burst cycles against input power, model](plots/sensitivity.png)

## Layout

The tuning master is drawn by `layout/cal_master.py` on klayout.db with the kit's PCells. It is
259.3 um by 583.3 um (151,257 um2 in the CI run), with no DRC error and an LVS match, and
Magic extracts 7,306 fF of wiring capacitance over all its nets. The channel's benches still simulate the
master's schematic, because the extracted master does not lock at any corner.

![Layout of the tuning master](plots/cal_master_layout.png)

The plots are written by committed scripts: `tools/datasheet_plots.py` (response and codes, from
the CI run's centre and calib folders), `tools/model_sweep.py` (sensitivity) and
`tools/layout_plot.py` (layout).
