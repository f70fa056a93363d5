XMN_IN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends STRESS_CASE
.subckt STRESS_CASE A Y VDD VSS
XMP_IN Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends STRESS_CASE
