.subckt STRESS_CASE A Y VDD VSS
XMN_IN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_IN Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XR1 A a_r VSS rsil w=0.5u l=1u m=1 b=0
XR2 a_r a_h VSS rhigh w=0.5u l=1u
XR3 a_h a_p VSS rppd w=0.5u l=1u
XC1 Y VSS cap_cmim w=2u l=2u
XD1 A VSS dantenna w=0.78u l=0.78u
XD2 VDD A dpantenna w=0.78u l=0.78u
.ends STRESS_CASE
