* a cell whose output stage sits in a subcircuit of the same file
.subckt stress_output IN OUT HIGH LOW
XMN OUT IN LOW LOW sg13_hv_nmos w=1u l=0.6u ng=1
XMP OUT IN HIGH HIGH sg13_hv_pmos w=2u l=0.5u ng=1
R0 IN inner 5
.ends stress_output
.subckt STRESS_CASE A Y VDD VDDIO VSS
XMN_IN a_b A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_IN a_b A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 a_b Y VDDIO VSS stress_output
.ends STRESS_CASE
