.subckt STRESS_CASE A Y VDD VSS
XMMN_IN a_b A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMMP_IN a_b A VDD sg13_lv_pmos w=1.12u l=0.13u
.ends STRESS_CASE
