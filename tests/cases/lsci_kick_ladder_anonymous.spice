* the kicked capacitor ladder on nl3 with nl2 left unlabelled, so that the extraction names it a_1180_2210#:
* 10 fF from d2 to nl3, 10 fF from nl3 to a_1180_2210#, which holds 5 fF to d2, 10 fF to VSS and 10 fF to nl1,
* 10 fF from d2 to nl1 and 10 fF from nl1 to VSS. The right ladder hangs from d1 with 2, 3 and 4 fF onto nr1,
* nr2 and nr3 and 1 fF from each to VSS. Every floating net leaks to VSS through 1 Gohm.
.subckt MOLT_LSCI_X1 A Y VDD VDDH VSS
M1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
RY Y VDDH 100k
CCL3 d2 nl3 10f
Cupper nl3 a_1180_2210# 10f
CCL2 a_1180_2210# d2 5f
Cmiddle a_1180_2210# VSS 10f
Cacross a_1180_2210# nl1 10f
CCL1 d2 nl1 10f
Cfoot VSS nl1 10f
CCR1 d1 nr1 2f
CCR2 d1 nr2 3f
CCR3 nr3 d1 4f
Cnr1 nr1 VSS 1f
Cnr2 nr2 VSS 1f
Cnr3 nr3 VSS 1f
RLEAK nl3 VSS 1g
RUPPER a_1180_2210# VSS 1g
RFOOT nl1 VSS 1g
Rnr1 nr1 VSS 1g
Rnr2 nr2 VSS 1g
Rnr3 nr3 VSS 1g
RIN d2 VSS 1meg
RD1 d1 VSS 1meg
.ends MOLT_LSCI_X1
