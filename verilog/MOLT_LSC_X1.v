// MOLT_LSC_X1: written by molt/views/verilog.py from the lsc topology
`timescale 1ns/1ps

module MOLT_LSC_X1 (A, Y);
  input A;
  output Y;
  assign Y = A;
  // cell_rise and cell_fall of lib/molt_typ.lib at 0.3294 ns input transition and 0.0648 pF load,
  // the middle of the 7 x 7 grid (index 4 on both axes)
  specify
    (A => Y) = (1.2380, 0.5208);
  endspecify
endmodule
