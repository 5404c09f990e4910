# teatunewake datasheet

teatunewake is an on-off-keyed wake-up receiver channel on IHP SG13G2. A square-law NMOS
envelope detector with a matched dummy branch feeds a two-stage resistor-loaded preamp, which
drives a Tow-Thomas band-pass biquad of ten weak-inversion OTA cells at 250 kHz. A StrongARM,
behind a resistor-loaded preamp that carries a small idle threshold, slices the band-pass output
at 2 MHz. At power-up a tuning master compares the swing of a
replica integrator, driven by the limited calibration tone, with the swing of the tone itself,
and a six-step successive-approximation search sets the shared tail-current DAC.

Every figure here is from the schematic unless it says otherwise. Nothing is drawn or extracted
yet, and the real-number model is not built yet.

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

Bold figures miss their limit. The runs behind each figure, and the times they took, are in
the README. Every figure is from the schematic.

## Plots

![Band-pass response at tt](plots/biquad_response.png)

![Slicer output over a -42 dBm burst at tt](plots/slicer_burst.png)
