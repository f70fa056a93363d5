* two inverters on nl3 in the ports of MOLT_LSCI_X1, for the threshold sweep: I2 drives nr3 with a pMOS four times
* as wide as its nMOS, and I3 drives Y with an nMOS four times as wide as its pMOS. MRIGHT pulls nr3 to VSS while
* A is low, as the cell's right ladder does. nl3 holds 1 fF and a 1 Gohm leak to VSS.
.subckt MOLT_LSCI_X1 A Y VDD VDDH VSS
MN_I1 in_b A VSS VSS sg13_lv_nmos w=1u l=1u
MP_I1 in_b A VDD VDD sg13_lv_pmos w=1u l=1u
MN_I2 nr3 nl3 VDD VDD sg13_lv_nmos w=1u l=1u
MP_I2 nr3 nl3 VDDH VDDH sg13_lv_pmos w=4u l=1u
MN_I3 Y nl3 VDD VDD sg13_lv_nmos w=4u l=1u
MP_I3 Y nl3 VDDH VDDH sg13_lv_pmos w=1u l=1u
MRIGHT nr3 in_b VSS VSS sg13_lv_nmos w=10u l=1u
Cnl3 nl3 VSS 1f
RLEAK nl3 VSS 1g
.ends MOLT_LSCI_X1
