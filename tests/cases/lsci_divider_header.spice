* level-1 stand-in for the kit's model, without gate or junction capacitance
.model sg13_lv_nmos nmos level=1
.temp 27
