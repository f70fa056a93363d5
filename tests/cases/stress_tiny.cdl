.SUBCKT STRESS_TINY A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MMDIV A mid VDD VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ENDS
