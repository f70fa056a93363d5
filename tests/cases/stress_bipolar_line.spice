* a cell with a bipolar element line, which the stress bench cannot rate
.subckt STRESS_CASE A Y VDD VDDIO VSS
XMN_IN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Q1 VDD A Y npn13G2
.ends STRESS_CASE
