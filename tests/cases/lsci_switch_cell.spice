* stand-in for MOLT_LSCI_X1 in the switching deck: Y follows A squared, 1 ns late, 3 mV above VDD and 5 mV below VDDH
.subckt MOLT_LSCI_X1 A Y VDD VDDH VSS
TLATE A VSS late VSS Z0=1k TD=1n
RLATE late VSS 1k
BY Y VSS V = v(VDD) + 0.003 + (v(VDDH) - v(VDD) - 0.008) * (max(v(late), 0) / v(VDD)) * (max(v(late), 0) / v(VDD))
.ends MOLT_LSCI_X1
