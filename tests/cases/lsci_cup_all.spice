* hand-made extraction of MOLT_LSCI_X1 with the nets of all five metal capacitors, all five present
.subckt MOLT_LSCI_X1 A Y VDD VDDH VSS
X0 in_b A VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 in_b A VDD VDD sg13_lv_pmos w=2u l=0.13u
X2 nl2 VDD nl1 VSS sg13_lv_nmos w=2u l=0.13u
X3 nl3 VDD nl2 VDDH sg13_lv_pmos w=2u l=0.13u
X4 nr2 VDD nr1 VSS sg13_lv_nmos w=2u l=0.13u
X5 nr3 VDD nr2 VDDH sg13_lv_pmos w=2u l=0.13u
X6 Y nl3 VDD VDD sg13_lv_nmos w=1u l=0.13u
Cw0 in_b nl3 30f
Cw1 nl3 in_b 15f
Cw2 nl1 nl2 12f
Cw3 nr2 nr1 11f
Cw4 nl2 nl3 9f
Cw5 nr2 nr3 9.5f
.ends MOLT_LSCI_X1
