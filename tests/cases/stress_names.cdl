* STRESS_NAMES: written in the form of the project's CDL writer
.SUBCKT STRESS_NAMES A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MMN_IN a_b A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MMP_IN a_b A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MMN_OUT Y a_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
MMP_WIDE Y a_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
MMP_NARROW Y a_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MMC_LOW VDDH VDD VDDH VDDH sg13_lv_pmos w=1.42u l=1.2u ng=1 m=1
MMC_HIGH VDDH VDD VDDH VDDH sg13_lv_pmos w=1.42u l=1.2u ng=1 m=1
.ENDS
