* capacitor ladder on nl3 in the ports of MOLT_LSCI_X1, kicked from d2 on every rung: 10 fF from d2 to nl3, 10 fF
* from nl3 to nl2, 5 fF from d2 to nl2, 10 fF from nl2 to VSS, 10 fF from nl2 to nl1, 10 fF from d2 to nl1 and
* 10 fF from nl1 to VSS. The right ladder hangs from d1, which holds still, with 2, 3 and 4 fF onto nr1, nr2 and
* nr3 and 1 fF from each to VSS. Every floating net leaks to VSS through 1 Gohm.
.subckt MOLT_LSCI_X1 A Y VDD VDDH VSS
M1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
RY Y VDDH 100k
CCL3 d2 nl3 10f
Cupper nl3 nl2 10f
CCL2 nl2 d2 5f
Cmiddle nl2 VSS 10f
Cacross nl2 nl1 10f
CCL1 d2 nl1 10f
Cfoot VSS nl1 10f
CCR1 d1 nr1 2f
CCR2 d1 nr2 3f
CCR3 nr3 d1 4f
Cnr1 nr1 VSS 1f
Cnr2 nr2 VSS 1f
Cnr3 nr3 VSS 1f
RLEAK nl3 VSS 1g
RUPPER nl2 VSS 1g
RFOOT nl1 VSS 1g
Rnr1 nr1 VSS 1g
Rnr2 nr2 VSS 1g
Rnr3 nr3 VSS 1g
RIN d2 VSS 1meg
RD1 d1 VSS 1meg
.ends MOLT_LSCI_X1
