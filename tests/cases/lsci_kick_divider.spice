* capacitor divider on nl3 in the ports of MOLT_LSCI_X1: Cup 10 fF from d2, 20 fF to VSS and a 1 Gohm leak. The
* other ladder nets hold 1 fF each and a 1 Gohm leak to VSS, away from nl3.
.subckt MOLT_LSCI_X1 A Y VDD VDDH VSS
M1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
RY Y VDDH 100k
Cup d2 nl3 10f
Cpar nl3 VSS 20f
Cnl1 nl1 VSS 1f
Cnl2 nl2 VSS 1f
Cnr1 nr1 VSS 1f
Cnr2 nr2 VSS 1f
Cnr3 nr3 VSS 1f
RLEAK nl3 VSS 1g
Rnl1 nl1 VSS 1g
Rnl2 nl2 VSS 1g
Rnr1 nr1 VSS 1g
Rnr2 nr2 VSS 1g
Rnr3 nr3 VSS 1g
RIN d2 VSS 1meg
.ends MOLT_LSCI_X1
