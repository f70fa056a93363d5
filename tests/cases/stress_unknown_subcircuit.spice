.subckt STRESS_CASE A Y VDD VSS
XMN_IN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 A Y VDD VSS stress_not_here
.ends STRESS_CASE
