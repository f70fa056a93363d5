* the divider of stress_tiny inside a subcircuit, so that its gate net lies one level down
.subckt stress_divider TOP BOTTOM HIGH
R1 TOP mid 1k
R2 mid BOTTOM 3k
M1 TOP mid HIGH BOTTOM sg13_lv_nmos w=1u l=0.13u
.ends stress_divider
.subckt STRESS_TINY A Y VDD VSS
X1 A VSS VDD stress_divider
R3 Y VSS 1k
.ends STRESS_TINY
