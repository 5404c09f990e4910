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

Every figure below comes from the schematic (hand-written SPICE with junction areas and
estimated wire loads) in ngspice 45, with the logic's synthesised netlist under d_cosim, except
the model bench's, which come from the real-number model in Icarus with its parameters taken
from the schematic at the same corner (`doc/model.md`). The tuning master is drawn
(`layout/`), with no DRC error and an LVS match, but its extracted netlist does not lock yet, so
the channel's benches still simulate its schematic (`doc/design_notes.md`, Tuning master drawn).

The figures come from four sources, named in the last column:

- CI: the clean-clone `.ci/run` of commit e1965ab, which took 43.9 minutes on eight cores and
  ended SIGNOFF OPEN, with only pending rows failing.
- sim: `signoff sim signoff/teatunewake.toml BENCH --corner CORNER --samples 0` on the cells of
  the same commit, on scratch copies of the tree.
- master: the master bench (`signoff sim ... master`), tone delay 0, on the same master. The
  slicer preamp and the calibrating run's changes came after it and do not touch it.
- model: `signoff sim signoff/teatunewake.toml model --corner CORNER --samples 0` on the same
  cells, outside CI.

| Figure (bench) | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Centre error after calibration, % (centre) | at most 5 | 3.00 | 0.31 | 2.33 | CI |
| Calibrated code (centre) | unrailed | 30 | 30 | 36 | CI |
| Uncalibrated centre error at code 32, % (centre) | printed | 0.67 | 2.09 | 2.23 | CI |
| Rejection at 125 kHz, dB (centre) | at least 12 | 15.88 | 15.85 | 17.33 | CI |
| Rejection at 500 kHz, dB (centre) | at least 12 | 17.41 | 17.44 | 16.20 | CI |
| Centre error in 40 mismatch samples at tt, worst, % (centre) | at most 8 | **12.17** (2 of 40 over 8) | | | CI |
| cal_done after reset release, us (calib) | at most 100 | 82.0 | 82.0 | 82.0 | CI |
| Calibrated code, whole channel (calib) | unrailed | 30 | 29 | 36 | CI |
| Listening current, uA (calib) | at most 25 at tt | 15.5 | 13.2 | 19.0 | CI |
| Slicer edges in the 25 us after cal_done, no RF (calib) | 0 | 0 | 0 | 0 | CI |
| Burst cycles 5 to 8 with one edge (burst) | 4 | 4 | 4 | 4 | CI |
| Slicer edges before the burst, detection run (burst) | printed | 0 | 0 | 0 | CI |
| function_ok (burst, both runs) | 1 | 1 | 1 | 1 | CI |
| Master lock against the slave's ideal code, % (master) | within 5 | -2.91 | +0.23 | +3.65 | master |
| Master lock over eight tone delays at tt, % (master) | within 5 | **-2.91 to +10.50** | | | master |
| Replica output DC, worst, mV (master) | within 100 | 4.1 | 5.3 | 3.6 | master |
| Logic bench failures and unknown outputs after reset (logic, Icarus) | 0 | 0 and 0 | | | CI |
| Calibrated centre, model against schematic, % (model) | at most 2 | 0.0084 | 0.0006 | 0.208 | model |
| Calibrated code, model and schematic (model) | equal (no row) | 30 and 30 | 30 and 30 | 36 and 36 | model |
| Burst cycles 5 to 8 with one edge at -50 dBm, model (model) | 4, stretch | 4 | 4 | 4 | model |

The dac, ota and detector benches' figures at the corners and crossings are in
`doc/design_notes.md` (Corners and crossings). The frontend figures there were taken before the
envelope detector's dummy gate got its 0.5 pF. Bold figures miss their limit. The master's lock
moves with the tone's phase at the release of its detectors, which the offset storage cannot
see, and at fast_hot with the bench's worst delay it finds no crossing. At slow_cold the whole
channel (calib bench) settles on code 29 and the tuning blocks alone (centre bench) on 30, on
either side of the master bench's lock at 29.68.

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
whose own calibrating run gives the code, then takes the filter's response at that code. It
took 20.3 minutes on one core (1217 s of `make demo` in a fresh clone, with one other run on the
machine), against the 15 minutes it is meant for.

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
| frontend | AC and 8 us of RF transient | 25 s |
| dac | biquad centre at 64 codes | 49 s |
| master | slave AC at 64 codes, then power-up and eight decisions | 5.1 min |
| centre | calibration by the tuning blocks, then two AC runs of the receiver | 4.1 min (plan: 2 min) |
| calib | whole-channel calibration, then 26 us of listening | 11.3 min (plan: 3 min) |
| burst | calibration by the tuning blocks, then 22 us idle and eight cycles of RF | 5.1 min and 19.4 min (plan: 20 min) |
| model | calibration by the tuning blocks, slave AC at 64 codes, receiver AC and noise, 6.5 us of RF, then Icarus | 5.9 to 7.3 min (plan: 10 min) |

The centre and burst benches calibrate with the bias, DAC, master and logic alone, which at
mismatch seeds 1 to 4 found the same codes and centres as the whole channel in half the time
(`doc/design_notes.md`, Whole-channel simulation time, third look). The burst's detection run
is the longest job, and signoff starts the burst after the centre bench's 43 runs, because it
orders the runs by the locked rows.

The clean-clone CI run of commit e1965ab took 43.9 minutes on eight cores, against 86 minutes
for the previous landing. In it the centre bench's 43 runs were done about 23 minutes in, the
burst bench took 18.7 to 18.8 minutes a corner (calibrating runs of 3.6 to 4.1 minutes and
detection runs of 14.6 to 15.2 minutes), and the whole signoff run took 2625 s.

## Documents

- `doc/datasheet.md`: ports, operation and the measured figures.
- `doc/design_review.rst`: the review of the plan, with the test or run that covers each case.
- `doc/design_notes.md`: design failures met on the way, with cause and fix.
- `doc/model.md`: the real-number model, its parameters at the corners and its figures.
