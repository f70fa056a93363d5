* MOLT_LSCI_X1 candidate third: shared with a full cross-coupled pair at the top, smaller couplers
* written by .venv/bin/python studies/lsci/run.py --netlists studies/lsci/netlists
* the benches add 2 fF of wiring on every internal net and the NWell junctions of nl3 and nr3
.subckt LSCI_THIRD A Y VDD VDDH VSS
XMN_I1 in_b A VSS VSS sg13_lv_nmos w=1.46u l=0.13u ng=1
XMP_I1 in_b A VDD VDD sg13_lv_pmos w=2.34u l=0.13u ng=1
XMN_D1 d1 in_b VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1
XMP_D1 d1 in_b VDD VDD sg13_lv_pmos w=2.37u l=0.13u ng=1
XMN_D2 d2 d1 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XMP_D2 d2 d1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMN_D3 d3 d2 VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
XMP_D3 d3 d2 VDD VDD sg13_lv_pmos w=1.28u l=0.13u ng=1
XML1 nl1 d3 nl0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XML0 nl0 d1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMLP nl1 d1 VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1
XML2 nl2 VDD nl1 VSS sg13_lv_nmos w=0.44u l=0.13u ng=1
XML3 nl2 VDD nl3 nl3 sg13_lv_pmos w=0.16u l=0.13u ng=1
XMLK VDD nl2 nl3 nl3 sg13_lv_pmos w=0.24u l=0.13u ng=1
XMR1 nr1 d2 nr0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMR0 nr0 in_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMRP nr1 in_b VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1
XMR2 nr2 VDD nr1 VSS sg13_lv_nmos w=0.44u l=0.13u ng=1
XMR3 nr2 VDD nr3 nr3 sg13_lv_pmos w=0.16u l=0.13u ng=1
XMRK VDD nr2 nr3 nr3 sg13_lv_pmos w=0.3u l=0.13u ng=1
XML4 nl3 nr3 VDDH VDDH sg13_lv_pmos w=0.24u l=0.13u ng=1
XMN_I2 nr3 nl3 VDD VDD sg13_lv_nmos w=0.15u l=0.13u ng=1
XMP_I2 nr3 nl3 VDDH VDDH sg13_lv_pmos w=0.59u l=0.13u ng=1
XMN_I3 Y nl3 VDD VDD sg13_lv_nmos w=0.99u l=0.13u ng=1
XMP_I3 Y nl3 VDDH VDDH sg13_lv_pmos w=1.97u l=0.13u ng=1
XMN_I4 nl3 nr3 VDD VDD sg13_lv_nmos w=0.15u l=0.13u ng=1
CCL1 d2 nl1 0.6f
CCL2 d2 nl2 20.6f
CCL3 d2 nl3 40f
CCR1 d1 nr1 1.1f
CCR2 d1 nr2 11.3f
CCR3 d1 nr3 20.7f
.ends
