* MOLT_TAPH as an extraction writes it, with VDDIO reached by wiring capacitance only
.subckt MOLT_TAPH VDD VDDH VDDIO VSS
X0 VDDH VDD VDDH VDDH sg13_lv_pmos w=1.42u l=1.2u
X1 VDDH VDD VDDH VDDH sg13_lv_pmos w=1.42u l=1.2u
Cw0 VDD VDDH 1.24f
Cw1 VDDH VDDIO 2.91f
.ends MOLT_TAPH
