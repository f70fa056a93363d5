* MOLT_LSCI_X1: written by molt/views/cdl.py from the lsci topology
.SUBCKT MOLT_LSCI_X1 A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MMN_I1 in_b A VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MMP_I1 in_b A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MML1 nl1 A VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MMLP nl1 A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MML2 nl2 VDD nl1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
MML3 nl2 VDD nl3 VDDH sg13_lv_pmos w=2u l=0.13u ng=1 m=1
MML4 nl3 nr3 VDDH VDDH sg13_lv_pmos w=0.3u l=1u ng=1 m=1
MMLC nl3 nr3 VDD VDD sg13_lv_nmos w=0.15u l=2u ng=1 m=1
MMR1 nr1 in_b VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MMRP nr1 in_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MMR2 nr2 VDD nr1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
MMR3 nr2 VDD nr3 VDDH sg13_lv_pmos w=2u l=0.13u ng=1 m=1
MMR4 nr3 nl3 VDDH VDDH sg13_lv_pmos w=0.3u l=1u ng=1 m=1
MMRC nr3 nl3 VDD VDD sg13_lv_nmos w=0.15u l=2u ng=1 m=1
MMN_I2 Y nl3 VDD VDD sg13_lv_nmos w=1u l=0.13u ng=2 m=1
MMP_I2 Y nl3 VDDH VDDH sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ENDS
