* capacitor divider on nl3 in the ports of MOLT_LSCI_X1, with a floating cascode node on each side: Cup 10 fF
* from in_b, 5 fF to VSS, 10 fF to nl2 (10 fF to VSS) and 6 fF to nr2 (3 fF to VSS), and 1 Gohm leaks
.subckt MOLT_LSCI_X1 A Y VDD VDDH VSS
M1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
RY Y VDDH 100k
Cup in_b nl3 10f
Cpar nl3 VSS 5f
Cleft nl3 nl2 10f
Cleft2 nl2 VSS 10f
Cright nr2 nl3 6f
Cright2 VSS nr2 3f
RLEAK nl3 VSS 1g
RLEFT nl2 VSS 1g
RRIGHT nr2 VSS 1g
RIN in_b VSS 1meg
.ends MOLT_LSCI_X1
