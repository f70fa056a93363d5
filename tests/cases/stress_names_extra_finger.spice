* STRESS_NAMES with a third finger on the output nMOS, which the schematic draws with two
.subckt STRESS_NAMES A Y VDD VDDH VSS
X0 VSS A a_b VSS sg13_lv_nmos w=0.74u l=0.13u
X1 a_b A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 Y a_b VSS VSS sg13_lv_nmos w=1u l=0.13u
X3 VSS a_b Y VSS sg13_lv_nmos w=1u l=0.13u
X4 Y a_b VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends STRESS_NAMES
