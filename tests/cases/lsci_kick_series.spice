* capacitor divider on nl3 in the ports of MOLT_LSCI_X1 with a floating node on each side, neither coupled to d2:
* Cup 10 fF from d2, 5 fF to VSS, 10 fF to nl2 (10 fF to VSS) and 6 fF to nr2 (3 fF to VSS). The other ladder nets
* hold 1 fF each to VSS, away from nl3, and every floating net leaks to VSS through 1 Gohm.
.subckt MOLT_LSCI_X1 A Y VDD VDDH VSS
M1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
RY Y VDDH 100k
Cup d2 nl3 10f
Cpar nl3 VSS 5f
Cleft nl3 nl2 10f
Cleft2 nl2 VSS 10f
Cright nr2 nl3 6f
Cright2 VSS nr2 3f
Cnl1 nl1 VSS 1f
Cnr1 nr1 VSS 1f
Cnr3 nr3 VSS 1f
RLEAK nl3 VSS 1g
RLEFT nl2 VSS 1g
RRIGHT nr2 VSS 1g
Rnl1 nl1 VSS 1g
Rnr1 nr1 VSS 1g
Rnr3 nr3 VSS 1g
RIN d2 VSS 1meg
.ends MOLT_LSCI_X1
