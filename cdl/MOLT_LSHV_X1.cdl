* MOLT_LSHV_X1: written by molt/views/cdl.py from the lshv topology
.SUBCKT MOLT_LSHV_X1 A Y VDD VDDIO VSS
*.PININFO A:I Y:O VDD:B VDDIO:B VSS:B
MMN_IN a_b A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MMP_IN a_b A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MMN_PULL latch a_b VSS VSS sg13_hv_nmos w=3.92u l=0.6u ng=2 m=1
MMN_PULL_B latch_b A VSS VSS sg13_hv_nmos w=3.92u l=0.6u ng=2 m=1
MMP_LATCH latch latch_b VDDIO VDDIO sg13_hv_pmos w=0.3u l=0.65u ng=1 m=1
MMP_LATCH_B latch_b latch VDDIO VDDIO sg13_hv_pmos w=0.3u l=0.65u ng=1 m=1
MMN_OUT Y latch_b VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
MMP_OUT Y latch_b VDDIO VDDIO sg13_hv_pmos w=0.9u l=0.65u ng=1 m=1
.ENDS
