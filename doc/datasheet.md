# teatunewake datasheet

teatunewake is an on-off-keyed wake-up receiver channel on IHP SG13G2. A square-law NMOS
envelope detector with a matched dummy branch feeds a two-stage resistor-loaded preamp, which
drives a Tow-Thomas band-pass biquad of ten weak-inversion OTA cells at 250 kHz. A StrongARM,
behind a resistor-loaded preamp that carries a small idle threshold, slices the band-pass output
at 2 MHz. At power-up a tuning master compares the swing of a
replica integrator, driven by the limited calibration tone, with the swing of the tone itself,
and a six-step successive-approximation search sets the shared tail-current DAC.

Every figure here is from the schematic unless it says otherwise. Nothing is drawn or extracted
yet. The real-number model (`doc/model.md`) finds the same calibrated code as the schematic at
the three corners, with its centre within 0.21%.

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
during ticks 0 to 7 and track during ticks 8 to 15. From tick 16 the detectors are off and each
pair's two hold capacitors are shorted together, so each holds the mean of its two peaks. The
StrongARM compares the two means at tick 17, and the trial bit is cleared if the replica's
swing is the larger. After step 6 cal_done rises, the master is powered down and the slicer's
clock starts. The search ends 82 us after rst_n rises with the bench clocks (calib bench, every
corner).

| Calibration register | Reset value | Description |
|---|---|---|
| code[5:0] | 100000 | trial or final code, drives the DAC |
| step | 0 | search step, 0 to 6 |
| tick | 0 | 500 ns tick within a step, 0 to 31 |
| done | 0 | drives cal_done and the master's power-down |

## Measured figures

| Figure (bench) | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Centre error after calibration, % (centre) | at most 5 | 3.00 | 0.31 | 2.33 |
| Centre error over 40 mismatch samples at tt, worst, % (centre) | at most 8 | **12.17** (2 of 40 over 8) | | |
| Uncalibrated centre error at code 32, % (centre) | printed | 0.67 | 2.09 | 2.23 |
| Calibrated code (centre) | unrailed | 30 | 30 | 36 |
| Rejection at 125 kHz, dB (centre) | at least 12 | 15.88 | 15.85 | 17.33 |
| Rejection at 500 kHz, dB (centre) | at least 12 | 17.41 | 17.44 | 16.20 |
| cal_done after reset release, us (calib) | at most 100 | 82.0 | 82.0 | 82.0 |
| Listening current, uA (calib) | at most 25 at tt | 15.5 | 13.2 | 19.0 |
| Slicer edges in the 25 us after cal_done, no RF (calib) | 0 | 0 | 0 | 0 |
| Burst cycles 5 to 8 with one edge at -42 dBm (burst) | 4 | 4 | 4 | 4 |
| Master lock against the slave's ideal code, tone delay 0, % (master) | within 5 | -2.91 | +0.23 | +3.65 |
| Master lock over eight tone delays, % (master) | within 5 | **-2.91 to +10.50** | | |
| Replica output DC, worst, mV (master) | within 100 | 4.1 | 5.3 | 3.6 |
| Logic bench failures and unknown outputs after reset (logic, Icarus) | 0 | 0 and 0 | | |

Bold figures miss their limit. Every figure is from the schematic, and the README names the run
behind each. The DAC, OTA and detector figures at the corners and crossings are in
`doc/design_notes.md`.

## Plots

Both plots were written by `tools/demo.py` from the tt runs of the centre and burst benches
named in the README (schematic).

![Band-pass response at tt](plots/biquad_response.png)

![Slicer output over a -42 dBm burst at tt](plots/slicer_burst.png)
