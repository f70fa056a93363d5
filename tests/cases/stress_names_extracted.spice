* STRESS_NAMES as an extraction numbers it, with drain and source swapped on X0, X3 and X5
.subckt STRESS_NAMES A Y VDD VDDH VSS
X0 VSS A a_b VSS sg13_lv_nmos ad=0.25p as=0.25p w=0.74u l=0.13u pre_layout=0
X1 a_b A VDD VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
X2 Y a_b VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X3 VSS a_b Y VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X4 Y a_b VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X5 VDD a_b Y VDD sg13_lv_pmos w=2u l=0.13u pre_layout=0
X6 VDDH VDD VDDH VDDH sg13_lv_pmos w=1.42u l=1.2u pre_layout=0
X7 VDDH VDD VDDH VDDH sg13_lv_pmos w=1.42u l=1.2u pre_layout=0
X8 a_b Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
C0 Y VSS 0.5f
.ends STRESS_NAMES
