.subckt stress_output IN OUT HIGH LOW
XMN OUT IN LOW LOW sg13_lv_nmos w=1u l=0.13u
.ends stress_output
.subckt STRESS_CASE A Y VDD VSS
X1 A Y VSS stress_output
.ends STRESS_CASE
