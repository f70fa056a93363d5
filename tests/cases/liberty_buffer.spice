* two thin-oxide inverters in a row, written as an extraction writes them
.subckt LIBERTY_BUFFER A Y VDD VSS
X0 a_b A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 a_b A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 Y a_b VSS VSS sg13_lv_nmos w=1.48u l=0.13u
X3 Y a_b VDD VDD sg13_lv_pmos w=2.24u l=0.13u
C0 a_b VSS 1f
.ends LIBERTY_BUFFER
