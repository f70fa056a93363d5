* hand-made extraction of MOLT_LSCI_X1 for the capacitor bookkeeping
.subckt LSCI_DECOY in_b nl3
Cdecoy in_b nl3 1e-12
.ends LSCI_DECOY
.subckt MOLT_LSCI_X1 A Y VDD VDDH VSS
X0 in_b A VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 in_b A VDD VDD sg13_lv_pmos w=2u l=0.13u
X2 Y nl3 VDD VDD sg13_lv_nmos w=1u l=0.13u
X3 Y nl3 VDDH VDDH sg13_lv_pmos w=2u l=0.13u
X4 nl2 VDD nl3 VDDH sg13_lv_pmos w=2u l=0.13u
Cw0 in_b nl3 1.2e-14
Cw1 nl3 IN_B 2.5f
Cw2 in_b
+ nl3 c=0.5f
Cw3 nl3 VSS 1.5e-15
Cw4 nl2 nl3 10f
Cw5 nl3 Y 3e-16
Cw6 in_b VSS 4e-15
Cw7 nl2 VSS 2e-15
Cw8 nl3 nl3 7e-15
.ends MOLT_LSCI_X1
