* an ideal switch that drives Y to VDD while A is high and to VSS while A is low
.subckt LIBERTY_SWITCH A Y VDD VSS
S1 VDD Y A VSS pull_up
S2 Y VSS VSS A pull_down
.model pull_up sw vt=0.6 vh=0.01 ron=10 roff=1e12
.model pull_down sw vt=-0.6 vh=0.01 ron=10 roff=1e12
.ends LIBERTY_SWITCH
