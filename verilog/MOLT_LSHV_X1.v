// MOLT_LSHV_X1: written by molt/views/verilog.py from the lshv topology
`timescale 1ns/1ps

module MOLT_LSHV_X1 (A, Y);
  input A;
  output Y;
  assign Y = A;
endmodule
