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
so there is no model figure.

The figures come from four sources, named in the last column:

- CI: a clean-clone `.ci/run` of commit 2d3bc68, stopped after 40 minutes, once 3 corner runs
  and 19 of the 40 mismatch samples of the centre bench had finished. At slow_cold its
  mid-scale operating point failed; the calibrated code's response was then rerun with the
  operating point at reltol 1e-3 (same code, same netlist), which is how the bench now runs.
- sim: `signoff sim signoff/teatunewake.toml BENCH --corner CORNER --samples 0` on the same cells.
- deck: the burst bench's detection deck alone at reltol 1e-3, through the bench's own compose
  and run code with the corner's header, at the code the centre bench found.
- master: the master bench (`signoff sim ... master`), tone delay 0, before its worst delay
  was fixed in the bench.

| Figure (bench) | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Centre error after calibration, % (centre) | at most 5 | 3.10 | 1.56 | 2.11 | CI |
| Calibrated code (centre) | unrailed | 30 | 29 | 36 | CI |
| Uncalibrated centre error at code 32, % (centre) | printed | 0.76 | 2.03 | 2.44 | CI |
| Rejection at 125 kHz, dB (centre) | at least 12 | 15.96 | 15.82 | 17.35 | CI |
| Rejection at 500 kHz, dB (centre) | at least 12 | 17.54 | 17.81 | 16.29 | CI |
| Centre error in mismatch samples at tt, worst, % (centre) | at most 8 | **15.13** (3 of 19 over 8) | | | CI |
| cal_done after reset release, us (calib) | at most 100 | 82.0 | 82.0 | 82.0 | sim |
| Listening current, uA (calib) | at most 25 at tt | 13.2 | 11.3 | 16.3 | sim |
| Slicer edges in the 25 us after cal_done, no RF (calib) | 0 | 0 | 0 | **1** | sim |
| Burst cycles 5 to 8 with one edge (burst, detection run) | 4 | 4 | 4 | 4 | deck |
| function_ok (burst, both runs) | 1 | 1 | | 1 | sim |
| Master lock against the slave's ideal code, % (master) | within 5 | -2.91 | +0.23 | +3.65 | master |
| Master lock over eight tone delays at tt, % (master) | within 5 | **-2.91 to +10.50** | | | master |
| Replica output DC, worst, mV (master) | within 100 | 4.1 | 5.3 | 3.6 | master |
| Logic bench failures and unknown outputs after reset (logic, Icarus) | 0 | 0 and 0 | | | sim |

The dac, ota and detector benches' figures at the corners and crossings are in
`doc/design_notes.md` (Corners and crossings). The frontend figures there were taken before the
envelope detector's dummy gate got its 0.5 pF. Bold figures miss their limit.
The master's lock moves with the tone's phase at the release of its detectors, which the
offset storage cannot see, and that spread is what the mismatch samples show too. The
function_ok figure at tt comes from a whole burst bench with its detection run at reltol 1e-4;
the bench now runs it at 1e-3, which reads the envelope 5.3% low.

Rows not met, and rows whose bench is not built yet, stand in `signoff/pending` with their
figures and reasons. CI prints that list.

## Commands

```
make          # synthesise cal_logic, write its kit-cell netlist and its d_cosim image
make test     # everything CI runs: pytest, the Icarus logic bench, then signoff run, whole
make demo     # the channel at typical: calibration, code, cal_done time, edges, two plots
```

`make test` and `make demo` install the Python packages in `requirements.txt` before they run,
so on a fresh machine with the tools below these two commands are the whole set-up. `.ci/run`
also installs the Debian packages and calls `make test`. `make demo` runs the centre and burst
benches at tt, about 10 and 25 minutes on one core (the benches' times below), so it misses
the 15 minutes it is meant for.

## What the project needs

- `signoff`, the project's sign-off tool, installed on the machine. It judges every locked
  row; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
  that everything that failed stands in `signoff/pending`.
- ngspice 45 with XSPICE d_cosim for Icarus (`ivlng`), Icarus Verilog 13, Yosys with
  read_slang, and the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3 with the packages in `requirements.txt`.

## Simulation time

Measured at tt, schematic, each with `time signoff sim ...` while two or three other runs
shared the machine:

| Bench | What it runs | Time at tt |
|---|---|---|
| logic | Icarus testbench on the RTL and the gate netlist | under 1 s |
| ota | CMFB loop gain in two loadings | 1.6 s |
| detector | peak detector loop gain | 1 s |
| frontend | AC and 8 us of RF transient | 25 s |
| dac | biquad centre at 64 codes | 49 s |
| master | slave AC at 64 codes, then power-up and eight decisions | 5.1 min |
| centre | 100 us calibration, then two AC runs | 10.0 min (plan: 2 min) |
| calib | calibration, then 26 us of listening | 13.9 min (plan: 3 min) |
| burst | calibration, then 22 us idle and eight cycles of RF | 9.2 min and 16.2 min (plan: 20 min) |

The whole-channel benches miss the plan's budgets and stand in `signoff/pending`. The burst's
detection run took 37.6 min at reltol 1e-4 and 16.2 min at 1e-3, which the bench now uses.

A whole `signoff run` does not fit the 60 minutes planned for it. In the clean-clone CI run
the centre bench's 43 runs came first and took about 10 minutes each, eight at a time, so they
alone need about 55 minutes before the burst starts. The previous landing's CI took 96
minutes.

## Documents

- `doc/datasheet.md`: ports, operation and the measured figures.
- `doc/design_review.rst`: the review of the plan, with the test or run that covers each case.
- `doc/design_notes.md`: design failures met on the way, with cause and fix.
