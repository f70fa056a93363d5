* a tap with one decoupling device between VDDH and VDD, a level-1 stand-in for the kit's model
.subckt STRESS_TAP VDD VDDH VSS
M1 VDDH VDD VDDH VSS sg13_lv_nmos w=1u l=1u
R1 VDDH VSS 100k
.ends STRESS_TAP
