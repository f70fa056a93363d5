* MOLT_LSC_X1 candidate lsc: headroom devices, cascode pMOS on their source
* written by .venv/bin/python studies/lsc/run.py --netlists studies/lsc/netlists
* the benches add 2 fF of wiring on every internal net and the NWell junctions of the own wells
.subckt LSC_LSC A Y VDD VDDH VSS
XMN_I1 in_b A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP_I1 in_b A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XML1 nl1 A VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XML2 nl2 VDD nl1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XML3 nld VDD nl3 nl3 sg13_lv_pmos w=1u l=0.13u ng=1
XML4 nl3 Y VDDH VDDH sg13_lv_pmos w=0.15u l=0.13u ng=1
XMLP nl1 A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMLD nl2 nl2 nld nld sg13_lv_pmos w=0.5u l=0.13u ng=1
XMLK VDD nl2 nl3 nl3 sg13_lv_pmos w=0.3u l=0.13u ng=1
XMR1 nr1 in_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMR2 nr2 VDD nr1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMR3 nrd VDD Y Y sg13_lv_pmos w=1u l=0.13u ng=1
XMR4 Y nl3 VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u ng=1
XMRP nr1 in_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRD nr2 nr2 nrd nrd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRK VDD nr2 Y Y sg13_lv_pmos w=0.3u l=0.13u ng=1
CCup1 A Y 1f
CCup2 in_b nl3 2f
.ends
