* the bookkeeping extraction of MOLT_LSCI_X1 with its latch node named nl4: CL3 in three pieces
* of 30, 8.5 and 1.5 fF, strays from d1 onto nl4 and from d2 onto nr2, and wiring from d3 and in_b, which are not
* couplers
.subckt LSCI_DECOY d2 nl4
Cdecoy d2 nl4 1e-12
.ends LSCI_DECOY
.subckt MOLT_LSCI_X1 A Y VDD VDDH VSS
X0 in_b A VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 in_b A VDD VDD sg13_lv_pmos w=2u l=0.13u
X2 d1 in_b VSS VSS sg13_lv_nmos w=1u l=0.13u
X3 d2 d1 VSS VSS sg13_lv_nmos w=1u l=0.13u
X4 d3 d2 VSS VSS sg13_lv_nmos w=1u l=0.13u
X5 nl2 VDD nl4 nl4 sg13_lv_pmos w=0.3u l=0.13u
X6 nr2 VDD nr3 nr3 sg13_lv_pmos w=0.3u l=0.13u
X7 nr3 nl4 VDD VDD sg13_lv_nmos w=0.15u l=0.13u
X8 Y nl4 VDD VDD sg13_lv_nmos w=1u l=0.13u
Cw0 d2 nl4 3e-14
Cw1 nl4 D2 8.5f
Cw2 d2
+ nl4 c=1.5f
Cw3 d2 nl2 29.5f
Cw4 nl1 d2 1.5f
Cw5 d1 nr1 2.7f
Cw6 d1 nr2 16.2f
Cw7 nr3 d1 29.6f
Cw8 d1 nl4 0.4f
Cw9 d2 nr2 0.25f
Cw10 nl4 VSS 2f
Cw11 nl4 nl2 1f
Cw12 nl4 Y 0.3f
Cw13 d2 VSS 4f
Cw14 d3 nl1 0.6f
Cw15 in_b nl4 0.7f
Cw16 nl2 VSS 2f
Cw17 nl1 VSS 2f
Cw18 nr1 VSS 2f
Cw19 nr2 VSS 2f
Cw20 nr3 VSS 2f
Cw21 nl4 nl4 7e-15
.ends MOLT_LSCI_X1
