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
estimated wire loads) in ngspice 45, with the logic's synthesised netlist under d_cosim. No
block is drawn yet, so there is no extracted figure, and the real-number model is not built yet,
so there is no model figure. Each figure names the bench that made it; the runs are
`signoff sim signoff/teatunewake.toml BENCH --corner CORNER --samples 0`.

| Figure (bench) | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Centre error after calibration, % (centre) | at most 5 | 1.81 | **18.2** | **12.4** |
| Centre error over 40 mismatch samples at tt, worst, % (centre) | at most 8 | **28.8** | | |
| Uncalibrated centre error at code 32, % (centre) | printed | 0.64 | 2.17 | 2.34 |
| Calibrated code (centre) | unrailed | 31 | 15 | 45 |
| Rejection at 125 kHz, dB (centre) | at least 12 | 16.2 | 13.0 | 18.7 |
| Rejection at 500 kHz, dB (centre) | at least 12 | 17.4 | 20.4 | 14.9 |
| cal_done after reset release, us (calib) | at most 100 | 72.0 | 72.0 | 72.0 |
| Listening current, uA (calib) | at most 25 at tt | 13.1 | 10.7 | 16.6 |
| DAC range down from code 32, % (dac) | at least 35 | 37.8 | 37.8 | 37.4 |
| DAC range up from code 32, % (dac) | at least 35 | 36.4 | 36.2 | 36.0 |
| Largest step between codes, % (dac) | at most 2 | 1.91 | 1.91 | 1.87 |
| CMFB phase margin, lower of biquad and replica loading, deg (ota) | at least 45 | 58.1 | 61.6 | 55.6 |
| Peak detector phase margin while tracking, deg (detector) | at least 45 | 56.1 | 60.1 | 53.9 |
| Master lock against ideal, % (master) | within 2 at tt | 1.16 | 1.51 | **16.6** |
| Master lock spread over eight tone delays, % (master) | under 1 | **2.57** | **5.58** | **5.36** |
| Replica output DC, mV (master) | within 100 | 4.9 | 8.2 | 2.4 |
| Logic bench failures and unknown outputs after reset (logic, Icarus) | 0 | 0 and 0 | | |

Bold figures miss their limit. The centre, calib, dac, ota, detector and logic figures are
from the CI run of `signoff run signoff/teatunewake.toml`; the master figures are from
`signoff sim ... master` at each corner (tt with the current cells, slow_cold and fast_hot
with the StrongARM before its latch was buffered, which moved no tt figure by more than 0.01).
The listening current row holds at tt only. In the 40 mismatch samples of the centre bench
the calibrated error reaches 28.8% against 8%, so that row is not met.

The burst bench (supply ramp, calibration, then eight subcarrier cycles at -42 dBm) gave one
rising slicer edge in each of the eight cycles at tt (code 31), slow_cold (code 15) and
fast_hot (code 45), so cycles_ok is 4 and function_ok is 1 at every corner, which meets
function_typical and function (CI run, schematic). The run ended SIGNOFF OPEN, with every
miss on the pending list.

Rows not met, and rows whose bench is not built yet, stand in `signoff/pending` with their
figures and reasons. CI prints that list.

## Commands

```
make          # synthesise cal_logic, write its kit-cell netlist and its d_cosim image
make test     # everything CI runs: pytest, the Icarus logic bench, then signoff run, whole
make demo     # the channel at typical: calibration, code, cal_done time, edges, two plots
```

`.ci/run` installs what the project uses and calls `make test`.

## What the project needs

- `signoff`, the project's sign-off tool, installed on the machine. It judges every locked
  row; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
  that everything that failed stands in `signoff/pending`.
- ngspice 45 with XSPICE d_cosim for Icarus (`ivlng`), Icarus Verilog 13, Yosys with
  read_slang, and the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3 with the packages in `requirements.txt`.

## Simulation time

Measured on one core at tt, schematic, each bench alone (`time signoff sim ...`):

| Bench | What it runs | Time at tt |
|---|---|---|
| logic | Icarus testbench on the RTL and the gate netlist | under 1 s |
| ota | CMFB loop gain in two loadings | 1.5 s |
| detector | peak detector loop gain | 1 s |
| frontend | AC and 8 us of RF transient | 25 s |
| dac | biquad centre at 64 codes | 50 s |
| master | nine steps at two codes and the slave's AC | 3.4 min |
| centre | 95 us calibration, then two AC runs | 10.6 min with 118 us (plan: 2 min) |
| calib | 115 us from supply ramp to listening | 12.6 min with 140 us (plan: 3 min) |
| burst | calibration, then eight cycles of RF | about 55 min in CI, eight runs sharing 8 cores (plan: 20 min) |

The three whole-channel benches miss the plan's budgets and stand in `signoff/pending`. Most
of a calibration's time goes to the clock edges that every kit buffer and the master see;
the logic under d_cosim costs little (see `doc/design_notes.md`).

A whole `signoff run` on 8 cores (the CI run on a clean clone) took 96 minutes, most of it
the 40 mismatch samples of the centre bench (about 7.5 min each, eight at a time) and then the
three burst runs.

## Documents

- `doc/datasheet.md`: ports, operation and the measured figures.
- `doc/design_review.rst`: the review of the plan, with the test or run that covers each case.
- `doc/design_notes.md`: design failures met on the way, with cause and fix.
