* the capacitor ladder on nl3 with nl2 left unlabelled, so that the extraction names it a_1180_2210#:
* Cup 10 fF from in_b, 10 fF from nl3 to a_1180_2210#, which holds 5 fF to VSS and 10 fF to nl1, 10 fF
* from nl1 to VSS, and 1 Gohm leaks
.subckt MOLT_LSCI_X1 A Y VDD VDDH VSS
M1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
RY Y VDDH 100k
Cup in_b nl3 10f
Cupper nl3 a_1180_2210# 10f
Cmiddle a_1180_2210# VSS 5f
Cacross a_1180_2210# nl1 10f
Cfoot VSS nl1 10f
RLEAK nl3 VSS 1g
RUPPER a_1180_2210# VSS 1g
RFOOT nl1 VSS 1g
RIN in_b VSS 1meg
.ends MOLT_LSCI_X1
