// MOLT_LSCI_X1: written by molt/views/verilog.py from the lsci topology
`timescale 1ns/1ps

module MOLT_LSCI_X1 (A, Y);
  input A;
  output Y;
  assign Y = A;
  // cell_rise and cell_fall of lib/molt_typ.lib at 0.3294 ns input transition and 0.0648 pF load,
  // the middle of the 7 x 7 grid (index 4 on both axes)
  specify
    (A => Y) = (0.4804, 0.6206);
  endspecify
endmodule
