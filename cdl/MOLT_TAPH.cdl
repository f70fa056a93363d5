* MOLT_TAPH: written by molt/views/cdl.py from the taph topology
.SUBCKT MOLT_TAPH VDD VDDH VDDIO VSS
*.PININFO VDD:B VDDH:B VDDIO:B VSS:B
MMC_LOW VDDH VDD VDDH VDDH sg13_lv_pmos w=1.42u l=1.2u ng=1 m=1
MMC_HIGH VDDH VDD VDDH VDDH sg13_lv_pmos w=1.42u l=1.2u ng=1 m=1
.ENDS
