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
