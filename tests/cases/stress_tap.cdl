.SUBCKT STRESS_TAP VDD VDDH VSS
*.PININFO VDD:B VDDH:B VSS:B
MMC VDDH VDD VDDH VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
.ENDS
