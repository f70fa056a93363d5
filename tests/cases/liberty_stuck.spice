* an output that a resistor holds at VSS whatever A does
.subckt LIBERTY_STUCK A Y VDD VSS
X0 a_b A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 a_b A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
R0 Y VSS 1k
.ends LIBERTY_STUCK
