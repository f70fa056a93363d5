.subckt stress_loop IN OUT LOW
XMN OUT IN LOW LOW sg13_lv_nmos w=1u l=0.13u
XL OUT IN LOW stress_loop
.ends stress_loop
.subckt STRESS_CASE A Y VDD VSS
X1 A Y VSS stress_loop
.ends STRESS_CASE
