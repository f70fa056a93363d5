// MOLT_LSCI_X1: written by molt/views/verilog.py from the lsci topology
`timescale 1ns/1ps

module MOLT_LSCI_X1 (A, Y);
  input A;
  output Y;
  assign Y = A;
endmodule
