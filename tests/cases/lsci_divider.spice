* capacitor divider on nl3 in the ports of MOLT_LSCI_X1: Cup 10 fF from in_b, 20 fF to VSS, and a 1 Gohm leak
.subckt MOLT_LSCI_X1 A Y VDD VDDH VSS
M1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
RY Y VDDH 100k
Cup in_b nl3 10f
Cpar nl3 VSS 20f
RLEAK nl3 VSS 1g
RIN in_b VSS 1meg
.ends MOLT_LSCI_X1
