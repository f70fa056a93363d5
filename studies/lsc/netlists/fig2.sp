* MOLT_LSC_X1 candidate fig2: the reference paper's Fig. 2 without headroom devices, cascode pMOS on their source
* written by .venv/bin/python studies/lsc/run.py --netlists studies/lsc/netlists
* the benches add 2 fF of wiring on every internal net and the NWell junctions of the own wells
.subckt LSC_FIG2 A Y VDD VDDH VSS
XMN_I1 in_b A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP_I1 in_b A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XML1 nl1 A VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XML2 nl2 VDD nl1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XML3 nl2 VDD nl3 nl3 sg13_lv_pmos w=1u l=0.13u ng=1
XML4 nl3 Y VDDH VDDH sg13_lv_pmos w=0.15u l=0.13u ng=1
XMR1 nr1 in_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMR2 nr2 VDD nr1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMR3 nr2 VDD Y Y sg13_lv_pmos w=1u l=0.13u ng=1
XMR4 Y nl3 VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u ng=1
CCup1 A Y 1f
CCup2 in_b nl3 2f
.ends
