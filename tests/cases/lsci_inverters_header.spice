* level-1 stand-ins for the kit's models, with one transconductance per square, thresholds of 0.3 V in magnitude,
* one channel-length modulation, and no body effect, gate or junction capacitance
.model sg13_lv_nmos nmos level=1 vto=0.3 kp=100u lambda=0.05
.model sg13_lv_pmos pmos level=1 vto=-0.3 kp=100u lambda=0.05
.temp 27
