* divider with a level-1 stand-in device whose peaks are known by hand
.subckt STRESS_TINY A Y VDD VSS
R1 A mid 1k
R2 mid VSS 3k
R3 Y VSS 1k
M1 A mid VDD VSS sg13_lv_nmos w=1u l=0.13u
.ends STRESS_TINY
