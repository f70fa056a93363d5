.subckt STRESS_CASE A Y VDD VDDIO VSS
XMMN_IN a_b A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2p ad=0.2p
XMMP_IN a_b A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
+ m=1 as=0.3p ad=0.3p
Xx1.MN_OUT Y x1_a_b VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
Xx1.MP_OUT Y x1_a_b VDDIO VDDIO sg13_hv_pmos w=2u l=0.5u ng=2 m=1
R0 a_b x1_a_b 12.5
C0 a_b VSS 0.41f
C1 Y VSS 0.77f
C2 x1_a_b VDDIO 0.05f
Xcup a_b Y cap_cmim w=2u l=2u
.ends STRESS_CASE
