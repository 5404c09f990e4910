# teatunewake

teatunewake is an on-off-keyed wake-up receiver channel on IHP SG13G2. It turns a 433 MHz
carrier, keyed by a 250 kHz subcarrier, into a sliced bit stream for a microcontroller. A Gm-C
band-pass biquad at 250 kHz picks the subcarrier out of the detected envelope, and a tuning
master calibrates the biquad once at power-up through a 6-bit current DAC and a
successive-approximation search in SystemVerilog. The channel runs from 1.2 V (1.08 V to 1.32 V,
-20 C to 85 C) and listens on at most 25 uA.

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

## Results

Figures below come from the schematic (hand-written SPICE with junction areas and estimated
wire loads) in ngspice 45, with the logic's synthesised netlist under d_cosim, unless their
view says extracted (the drawn master through Magic, capacitance only) or model (the
real-number model in Icarus with its parameters taken from the schematic at the same corner,
`doc/model.md`). The tuning master is drawn (`layout/`), with no DRC error and an LVS match, but
its extracted netlist does not lock at any corner. With the extracted master in the calibration
(the tuning blocks and the logic, as the centre and burst benches calibrate) the search rails at
the top code at every corner, so the centre rows fail as the specification states them (master
extracted). The rows below simulate the master's schematic (`doc/design_notes.md`, Attempts on
the extracted master).

The figures come from these runs, named in the last column:

- CI: the clean-clone `.ci/run` of commit c7e979a, which took 48.2 minutes on eight
  cores. The channel's run ended SIGNOFF OPEN and so did the master's, with only pending
  rows failing.
- master: the master bench (`signoff sim signoff/teatunewake.toml master`), tone delay 0, on
  the master of commit e1965ab with the 4 us track.
- track: `signoff sim` runs of each bench at each corner (`--samples 0`) on the schematic with
  the detectors reset for 3.5 us and tracking for 4.5 us, before commit 8acfcca.
- CI2: the clean-clone `.ci/run` of commit 8acfcca (4.5 us track), which passed in 83 minutes
  while three runs of another analysis shared the eight cores. The channel's run and the
  master's ended SIGNOFF OPEN, with only pending rows failing.
- model: `signoff sim signoff/teatunewake.toml model --corner CORNER --samples 0` at each
  corner on the code of commit bf4b29c, whose model master takes its comparison from block runs.
- sweep: `make model-sweep` on the model folders of that model run.
- extracted: the centre bench's calibrating deck (`benches/calibrate.sp`) at each corner with
  the master's netlist from `signoff extract signoff/cal_master.toml cal_master` in place of its
  schematic, on the code of commit bf4b29c (scratch configuration, `signoff sim`). A run of the
  whole-channel deck (`benches/calib.sp`) with the extracted master did not finish within its
  40 minutes on a loaded machine, and a second try was ended after 30 minutes.

| Figure (bench) | Limit | View | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|---|
| Centre error after calibration, % (centre) | at most 5 | schematic | 3.29 | 0.67 | 3.13 | CI2 |
| Centre error after calibration, master extracted (calibration of the centre bench) | at most 5 | extracted | **fails**, the search rails at the top code (63) | **fails**, the same | **fails**, the same | extracted |
| Calibrated code (centre) | unrailed | schematic | 30 | 31 | 37 | CI2 |
| Uncalibrated centre error at code 32, % (centre) | printed | schematic | 0.95 | 1.87 | 2.56 | CI |
| Rejection at 125 kHz, dB (centre) | at least 12 | schematic | 15.77 | 15.73 | 17.24 | CI |
| Rejection at 500 kHz, dB (centre) | at least 12 | schematic | 17.37 | 17.38 | 16.20 | CI |
| Centre error in 40 mismatch samples at tt, worst, % (centre) | at most 8 | schematic | **12.44** (2 of 40 over 8) | | | CI2 |
| cal_done after reset release, us (calib) | at most 100 | schematic | 82.0 | 82.0 | 82.0 | CI |
| Calibrated code, whole channel (calib) | unrailed | schematic | 30 | 31 | 37 | track |
| Listening current, uA (calib) | at most 25 at tt | schematic | 15.5 | 13.2 | 19.0 | CI |
| Slicer edges in the 25 us after cal_done, no RF (calib) | 0 | schematic | 0 | 0 | 0 | CI |
| Burst cycles 5 to 8 with one edge at -42 dBm (burst) | 4 | schematic | 4 | 4 | 4 | CI |
| Slicer edges before the burst, detection run (burst) | printed | schematic | 0 | 0 | 0 | CI |
| function_ok (burst, both runs) | 1 | schematic | 1 | 1 | 1 | CI |
| Master lock against the slave's ideal code, % (master) | within 5 | schematic | -2.91 | +0.23 | +3.65 | master |
| Master lock over eight tone delays at tt, % (master) | within 5 | schematic | **-1.96 to +10.24** (seven of eight delays) | | | track |
| Hold error spread over plateau, cusp and eight release phases, % of swing (detector_shape) | at most 0.3 | schematic | **3.66** | **3.31** | **4.72** | CI2 |
| Master lock, % (master, signoff/cal_master.toml) | within 5 | extracted | **no lock** (cmp 0 at codes 28 to 52, input -760 to -787 mV) | **no lock** (cmp 0 at codes 25 to 49, input -229 to -344 mV) | **no lock** (cmp 0 at codes 29 to 53, input -653 to -659 mV) | CI |
| Logic bench failures and unknown outputs after reset (logic, Icarus) | 0 | RTL and gates | 0 and 0 | | | CI |
| Calibrated centre, model against the receiver at the transistors' code, % (model) | at most 2 | model and schematic | 0.099 | 0.050 | **4.04** | model |
| Master's change of decision less the slave's ideal code, codes (model) | printed | schematic | -1.04 | +1.63 | +4.19 | model |
| The same, the model master from block runs (model) | printed | model | -2.16 | +0.73 | -0.60 | model |
| Burst cycles 5 to 8 with one edge at -50 dBm (model) | 4, stretch | model | 4 | 4 | 4 | model |
| Rising slicer edges in 1 ms, no RF, noise estimate (model) | printed | model | 0 | 0 | 0 | model |
| Sensitivity, 1 dB steps, without / with noise, dBm | printed | model | -58 / -58 | -60 / -60 | -55 / -55 | sweep |
| Centre error in 40 mismatch samples at tt, worst, % | at most 8 | model | **-10.54** (5 of 40 over 8) | | | sweep |

The dac, ota and detector benches' figures are in the datasheet (`doc/datasheet.md`), and
their figures at the crossings in `doc/design_notes.md` (Corners and crossings). Bold figures
miss their limit. The model misses its agreement with the transistors at fast_hot, where it
settles five codes low. At tt and slow_cold it settles one code below the transistors and its
slave-fitted gm/C puts its centre about 1.1% above the receiver's, so the two errors cancel
(`doc/model.md`). The master's lock moves with the tone's phase at the release of its
detectors, which the offset storage cannot see. With the 4 us track and the tone delayed 1.5 us
the centre bench missed 5% at fast_hot (+11.43%, scratch run in `signoff/pending`). The other
figures of the CI column come from the 4 us track, and the track run reproduced the calib
bench's rows at every corner (cal_done at 82 us, listening current 15.5, 13.3 and 19.0 uA, no
idle edge).

Rows not met, and rows whose bench is not built yet, stand in `signoff/pending` with their
figures and reasons. CI prints that list.

## Commands

```
make          # synthesise cal_logic, build its d_cosim image, draw the master, write its LVS netlist
make test     # everything CI runs: pytest, then signoff run on both configurations, whole
make demo     # the channel at typical: calibration, code, cal_done time, edges, two plots
make model-sweep  # the model's long sweeps at three corners and 40 mismatch samples (doc/model_sweep.md)
```

`signoff/teatunewake.toml` holds the channel's benches, rows and planted faults, and simulates
every block from its schematic. `signoff/cal_master.toml` holds the drawn tuning master: DRC,
LVS, extraction, and the master bench on the extracted netlist. `make test` runs both and prints
the pending list.

`flow/flow.sh` takes cal_logic through the kit's stock OpenROAD-flow-scripts (`$FLOW_HOME`, platform
ihp-sg13g2) from synthesis to routing on two cores, into `build/flow/` or the folder given as its
argument. Its config is `flow/config.mk` and its constraints `flow/cal_logic.sdc`. The `flow` bench
(`signoff sim signoff/teatunewake.toml flow --samples 0`) runs it and reads the worst slack over the
slow and fast corners and the routing DRC and antenna counts from the flow's reports. The channel
still runs the Yosys netlist (`build/logic/cal_logic_syn.v`) under d_cosim. The routed netlist
(`6_final.v`) passes the logic testbench, but it is not built into the image.

`make test` and `make demo` install the Python packages in `requirements.txt` before they run,
so on a fresh machine with the tools below these two commands are the whole set-up. `.ci/run`
also installs the Debian packages and calls `make test`. `make demo` runs the burst bench at tt,
whose own calibrating run gives the code, then takes the filter's response at that code. In a
fresh clone of commit 5093dbf, with an empty HOME and a Python without pytest or matplotlib,
it installed them and took 14.8 minutes on one core (886 s of `make demo`, with no other simulation
running), within the 15 minutes it is meant for. It printed code 30, cal_done 82.00 us
after reset release, no edge before the burst, one edge in each of cycles 2 to 8 and a centre
of 241.79 kHz.

## What the project needs

- `signoff`, the project's sign-off tool, installed on the machine. It judges every locked
  row; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
  that everything that failed stands in `signoff/pending`.
- ngspice 45 with XSPICE d_cosim for Icarus (`ivlng`), Icarus Verilog 13, Yosys with
  read_slang, and the IHP SG13G2 kit under `$PDK_ROOT`.
- OpenROAD-flow-scripts with OpenROAD and KLayout under `$FLOW_HOME`, for the flow bench.
- KLayout (`klayout`, and the klayout module in `$PYTHON_EXE` for the layout plot), Magic and
  Netgen, which signoff runs for DRC, LVS and extraction.
- Python 3 with the packages in `requirements.txt`.

## Simulation time

Measured at tt, schematic, each with `time signoff sim ...` while six to twelve other runs
shared the machine's eight cores:

| Bench | What it runs | Time at tt |
|---|---|---|
| logic | Icarus testbench on the RTL and the gate netlist | under 1 s |
| flow | OpenROAD flow of cal_logic, synthesis to routing, two cores (no corner) | 1.5 min |
| ota | CMFB loop gain in two loadings | 1.6 s |
| detector | peak detector loop gain | 1 s |
| detector_shape | sixteen detectors, plateau and cusp at eight release phases | 33 s |
| frontend | AC and 8 us of RF transient | 25 s |
| dac | biquad centre at 64 codes | 49 s |
| master | slave AC at 64 codes, then power-up and eight decisions | 5.1 min |
| centre | calibration by the tuning blocks, then two AC runs of the receiver | 4.1 min (plan: 2 min) |
| calib | whole-channel calibration, then 26 us of listening | 11.3 min (plan: 3 min) |
| burst | calibration by the tuning blocks, then 22 us idle and eight cycles of RF | 5.1 min and 19.4 min (plan: 20 min) |
| model | calibration by the tuning blocks, slave AC at 64 codes, receiver AC and noise, the master at two codes, the detector shape and comparator decks, 6.5 us of RF, then Icarus | 9.1 to 9.5 min (plan: 10 min) |

The centre and burst benches calibrate with the bias, DAC, master and logic alone, which at
mismatch seeds 1 to 4 found the same codes and centres as the whole channel in half the time
(`doc/design_notes.md`, Whole-channel simulation time, third look). The burst's detection run
is the longest job, and signoff starts the burst after the centre bench's 43 runs, because it
orders the runs by the locked rows.

The clean-clone CI run of commit c7e979a took 48.2 minutes on eight cores. The channel's
signoff run took 2789 s for its rows, and the master's own configuration ran beside it on
three cores, where the master bench on the extracted master took 2502 s (the slave's AC and
three search runs at each corner). The earlier run of e1a5330 took 50.6 minutes, and there the
master bench stopped at its 30 minutes, with a search run taking 13 to 16 minutes.

A clean-clone `.ci/run` of the code of commit 9c61a45 (with a draft of its documents), with an
empty HOME, passed in 73.6 minutes, its first hour shared with three to six other simulations
(load near 18 on eight cores). The channel's
signoff run took 4272 s for its rows and ended SIGNOFF OPEN with 20 of 23 spec items passed,
the other three pending, and 3 of 3 faults caught. The master's configuration ended SIGNOFF
OPEN, its tt search run on the extracted master stopping at the bench's 30 minutes. A second
clean-clone `.ci/run`, of commit f2d44b3 on an otherwise idle machine, passed in 65.0 minutes,
over the 60 minutes that the whole run is meant to stay within. The channel's signoff run took
3776 s for its rows and the master's configuration 3416 s beside it, where the master bench's
three search runs a corner on the extracted master are the longest job.

`make model-sweep` took 3.0 minutes on the model run's folders (sweep), and 12.7 minutes
when it ran the model bench at the three corners itself, two at a time (`SWEEP_JOBS=2`), before
the model bench gained its master's block runs.

## Documents

- `doc/datasheet.md`: ports, operation and the measured figures.
- `doc/design_review.rst`: the review of the plan, with the test or run that covers each case.
- `doc/design_notes.md`: design failures met on the way, with cause and fix.
- `doc/model.md`: the real-number model, its parameters at the corners and its figures.
- `doc/model_sweep.md`: the model's level sweeps and mismatch samples, written by `make model-sweep`.
