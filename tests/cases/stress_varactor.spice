.subckt STRESS_CASE A Y VDD VSS
XMN_IN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XC1 Y VSS VSS sg13_hv_svaricap w=3.74u l=0.3u z1=0.347u z2=0.38u wmin=0.35u rfmode=0
.ends STRESS_CASE
