// db_ctrl_cosim: db_ctrl with one input vector and one output vector, for ngspice's
// d_cosim code model running Icarus Verilog (simulation = "ivlng"). Simulation only:
// it is no part of the synthesised macro.
//
// Bit order. d_cosim connects the nodes of its input list, first to last, to din from the
// most significant bit down, and the nodes of its output list to dout the same way, so
// an instance reads, in the order of the vectors below:
//   a1 [clk rst_n en osr1 osr0 bs]
//   +  [pd_n int_rst cmp_clk chop ready c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] db_ctrl_model
//
//   din[5]  CLK       dout[17]    PD_N
//   din[4]  RST_N     dout[16]    INT_RST
//   din[3]  EN        dout[15]    CMP_CLK
//   din[2]  OSR[1]    dout[14]    CHOP
//   din[1]  OSR[0]    dout[13]    READY
//   din[0]  BS        dout[12:0]  COUNT[12:0]
//
// Build (from the project's root; -s names the one top module that ivlng looks for):
//   iverilog -g2012 -s db_ctrl_cosim -o build/cosim/db_ctrl.vvp rtl/db_ctrl_cosim.sv rtl/db_ctrl.sv
// with the Icarus whose libvvp ngspice loads (version 13 here): ngspice refuses a .vvp written by
// another version ("VVP input file 12.0 can not be run with run time version 13.0").
// The timescale sets ivlng's time step (1 ns); db_ctrl itself has no delays.
//
// Reset: the design has no initial values, so a deck holds RST_N low from t = 0 over at least two
// CLK rising edges. With RST_N high from the start the flops stay unknown and the outputs are
// meaningless (seen in a trial run: READY and PD_N at the unknown level from 3 ns).

`timescale 1ns / 1ns

module db_ctrl_cosim (
  input  wire [5:0]  din,
  output wire [17:0] dout
);

  db_ctrl u_ctrl (
    .CLK     (din[5]),
    .RST_N   (din[4]),
    .EN      (din[3]),
    .OSR     (din[2:1]),
    .BS      (din[0]),
    .PD_N    (dout[17]),
    .INT_RST (dout[16]),
    .CMP_CLK (dout[15]),
    .CHOP    (dout[14]),
    .READY   (dout[13]),
    .COUNT   (dout[12:0])
  );

endmodule
