* capacitor ladder on nl3 in the ports of MOLT_LSCI_X1: Cup 10 fF from in_b, 10 fF from nl3 to nl2, 5 fF from nl2
* to VSS, 10 fF from nl2 to nl1 and 10 fF from nl1 to VSS, and 1 Gohm leaks
.subckt MOLT_LSCI_X1 A Y VDD VDDH VSS
M1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
RY Y VDDH 100k
Cup in_b nl3 10f
Cupper nl3 nl2 10f
Cmiddle nl2 VSS 5f
Cacross nl2 nl1 10f
Cfoot VSS nl1 10f
RLEAK nl3 VSS 1g
RUPPER nl2 VSS 1g
RFOOT nl1 VSS 1g
RIN in_b VSS 1meg
.ends MOLT_LSCI_X1
