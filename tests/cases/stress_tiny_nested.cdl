.SUBCKT stress_divider TOP BOTTOM HIGH
MMDIV TOP mid HIGH BOTTOM sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ENDS
.SUBCKT STRESS_TINY A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
X1 A VSS VDD / stress_divider
.ENDS
