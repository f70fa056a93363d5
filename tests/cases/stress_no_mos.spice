.subckt STRESS_CASE A Y VDD VSS
R0 A Y 1k
C0 Y VSS 1f
.ends STRESS_CASE
