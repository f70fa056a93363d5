* a tap whose decoupling device reaches VDDIO
.subckt MOLT_TAPH VDD VDDH VDDIO VSS
X0 VDDH VDD VDDH VDDH sg13_lv_pmos w=1.42u l=1.2u
X1 VDDIO VDDH VDDIO VDDIO sg13_lv_pmos w=1.42u l=1.2u
Cw0 VDD VDDH 1.2f
.ends MOLT_TAPH
