// Scalar-port shell that lets ngspice's d_cosim run the synthesised cal_logic netlist.
`timescale 1ns / 1ps

module cal_logic_cosim (
  input  wire clk_slice,
  input  wire clk_sar,
  input  wire rst_n,
  input  wire cmp,
  input  wire code_in0,
  input  wire code_in1,
  input  wire code_in2,
  input  wire code_in3,
  input  wire code_in4,
  input  wire code_in5,
  input  wire code_load,
  output wire code0,
  output wire code1,
  output wire code2,
  output wire code3,
  output wire code4,
  output wire code5,
  output wire cal_done,
  output wire master_pd,
  output wire det_rst,
  output wire share,
  output wire strobe,
  output wire zero,
  output wire store
);

  cal_logic logic_core (
    .clk_slice (clk_slice),
    .clk_sar   (clk_sar),
    .rst_n     (rst_n),
    .cmp       (cmp),
    .code_in   ({code_in5, code_in4, code_in3, code_in2, code_in1, code_in0}),
    .code_load (code_load),
    .code      ({code5, code4, code3, code2, code1, code0}),
    .cal_done  (cal_done),
    .master_pd (master_pd),
    .det_rst   (det_rst),
    .share     (share),
    .strobe    (strobe),
    .zero      (zero),
    .store     (store)
  );

endmodule
