* two levels of subcircuits, where the innermost devices meet on a net of their own
.subckt stress_stack IN OUT LOW
MN1 OUT IN mid LOW sg13_lv_nmos w=1u l=0.13u
MN2 mid IN LOW LOW sg13_lv_nmos w=1u l=0.13u
.ends stress_stack
.subckt stress_pair IN OUT HIGH LOW
XS IN OUT LOW stress_stack
MP OUT IN HIGH HIGH sg13_lv_pmos w=1u l=0.13u
.ends stress_pair
.subckt STRESS_CASE A Y VDD VSS
X1 A Y VDD VSS stress_pair
X2 A n2 VDD 0 stress_pair
.ends STRESS_CASE
