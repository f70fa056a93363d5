// MOLT_TAPH: written by molt/views/verilog.py from the taph topology
`timescale 1ns/1ps

module MOLT_TAPH ();
endmodule
