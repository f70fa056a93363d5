MOLT_LSC_X1 switching with slow input edges

XDUT A Y VDD VDDH VSS MOLT_LSC_X1
VVDD VDD 0 {vdd}
VVDDH VDDH 0 {vddh}
VVSS VSS 0 0
CLOAD Y 0 10f

* the 2.5 ns edge is taken from 10% to 90%, so the whole ramp is 3.125 ns
* each level is held for about 37 ns before it is read
VA A 0 PWL(0 0 5n 0 8.125n {vdd} 45n {vdd} 48.125n 0)

.tran 5p 90n

.meas tran t_rise trig v(A) val={vdd/2} rise=1 targ v(Y) val={(vdd+vddh)/2} rise=1
.meas tran t_fall trig v(A) val={vdd/2} fall=1 targ v(Y) val={(vdd+vddh)/2} fall=1
.meas tran t_edge_rise trig v(Y) val={vdd+0.1*(vddh-vdd)} rise=1 targ v(Y) val={vdd+0.9*(vddh-vdd)} rise=1
.meas tran t_edge_fall trig v(Y) val={vdd+0.9*(vddh-vdd)} fall=1 targ v(Y) val={vdd+0.1*(vddh-vdd)} fall=1
.meas tran v_high find v(Y) at=44.9n
.meas tran v_low find v(Y) at=89.9n

.meas tran delay_rise_ps param='t_rise*1e12'
.meas tran delay_fall_ps param='t_fall*1e12'
.meas tran edge_rise_ps param='t_edge_rise*1e12'
.meas tran edge_fall_ps param='t_edge_fall*1e12'
.meas tran y_high_mv param='abs(vddh-v_high)*1e3'
.meas tran y_low_mv param='abs(v_low-vdd)*1e3'
.meas tran y_low_v param='v_low'
.meas tran threshold_loss param='abs(v_low-vdd) > 0.01'

* ngspice runs a second thread even with OMP_NUM_THREADS=1, so the deck sets one thread itself
.control
set num_threads=1
.endc

.end
