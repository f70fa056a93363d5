.SUBCKT STRESS_CASE A Y VDD VDDIO VSS
*.PININFO A:I Y:O VDD:B VDDIO:B VSS:B
MMN_IN a_b A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MMP_IN a_b A VDD VDD sg13_lv_pmos
+ w=1.12u l=0.13u ng=1 m=1
Mx1.MN_OUT Y a_b VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1 $[nmos]
MX1.MP_OUT Y a_b VDDIO VDDIO sg13_hv_pmos w=2u l=0.5u ng=2 m=1
.ENDS
