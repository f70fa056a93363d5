* MOLT_LSCI_X1: written by molt/views/cdl.py from the lsci topology
.SUBCKT MOLT_LSCI_X1 A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MMN_I1 in_b A VSS VSS sg13_lv_nmos w=1.08u l=0.13u ng=2 m=1
MMP_I1 in_b A VDD VDD sg13_lv_pmos w=1.73u l=0.13u ng=2 m=1
MMN_D1 d1 in_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=4 m=1
MMP_D1 d1 in_b VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=4 m=1
MMN_D2 d2 d1 VSS VSS sg13_lv_nmos w=1.85u l=0.13u ng=2 m=1
MMP_D2 d2 d1 VDD VDD sg13_lv_pmos w=2.96u l=0.13u ng=2 m=1
MMN_D3 d3 d2 VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1 m=1
MMP_D3 d3 d2 VDD VDD sg13_lv_pmos w=1.28u l=0.13u ng=1 m=1
MML0 nl0 d1 VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1 m=1
MML1 nl1 d3 nl0 VSS sg13_lv_nmos w=0.81u l=0.13u ng=1 m=1
MMLP nl1 d1 VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=1 m=1
MML2 nl2 VDD nl1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MML3 nl2 VDD nl3 nl3 sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MMLK VDD nl2 nl3 nl3 sg13_lv_pmos w=0.24u l=0.13u ng=1 m=1
MMR0 nr0 in_b VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1 m=1
MMR1 nr1 d2 nr0 VSS sg13_lv_nmos w=0.81u l=0.13u ng=1 m=1
MMRP nr1 in_b VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=1 m=1
MMR2 nr2 VDD nr1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MMR3 nr2 VDD nr3 nr3 sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MMRK VDD nr2 nr3 nr3 sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
MML4 nl3 nr3 VDDH VDDH sg13_lv_pmos w=0.33u l=0.13u ng=1 m=1
MMN_I2 nr3 nl3 VDD VDD sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MMP_I2 nr3 nl3 VDDH VDDH sg13_lv_pmos w=0.59u l=0.13u ng=1 m=1
MMN_I3 Y nl3 VDD VDD sg13_lv_nmos w=0.99u l=0.13u ng=1 m=1
MMP_I3 Y nl3 VDDH VDDH sg13_lv_pmos w=1.97u l=0.13u ng=1 m=1
.ENDS
