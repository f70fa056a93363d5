* MOLT_LSC_X1: written by molt/views/cdl.py from the lsc topology
.SUBCKT MOLT_LSC_X1 A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MMN_I1 in_b A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MMP_I1 in_b A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MML1 nl1 A VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MMLP nl1 A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MML2 nl2 VDD nl1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MML3 nl2 VDD nl3 nl3 sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MMLK VDD nl2 nl3 nl3 sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MML4 nl3 Y VDDH VDDH sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MMR1 nr1 in_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MMRP nr1 in_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MMR2 nr2 VDD nr1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MMR3 nr2 VDD Y Y sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MMRK VDD nr2 Y Y sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MMR4 Y nl3 VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ENDS
