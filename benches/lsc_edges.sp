MOLT_LSC_X1 delay and output edges with sharp input edges

XDUT A Y VDD VDDH VSS MOLT_LSC_X1
VVDD VDD 0 {vdd}
VVDDH VDDH 0 {vddh}
VVSS VSS 0 0
CLOAD Y 0 10f

* the 50 ps edge is taken from 10% to 90%, so the whole ramp is 62.5 ps
VA A 0 PWL(0 0 5n 0 5.0625n {vdd} 25n {vdd} 25.0625n 0)

.tran 1p 45n

.meas tran t_rise trig v(A) val={vdd/2} rise=1 targ v(Y) val={(vdd+vddh)/2} rise=1
.meas tran t_fall trig v(A) val={vdd/2} fall=1 targ v(Y) val={(vdd+vddh)/2} fall=1
.meas tran t_edge_rise trig v(Y) val={vdd+0.1*(vddh-vdd)} rise=1 targ v(Y) val={vdd+0.9*(vddh-vdd)} rise=1
.meas tran t_edge_fall trig v(Y) val={vdd+0.9*(vddh-vdd)} fall=1 targ v(Y) val={vdd+0.1*(vddh-vdd)} fall=1

.meas tran delay_rise_ps param='t_rise*1e12'
.meas tran delay_fall_ps param='t_fall*1e12'
.meas tran edge_rise_ps param='t_edge_rise*1e12'
.meas tran edge_fall_ps param='t_edge_fall*1e12'

* ngspice runs a second thread even with OMP_NUM_THREADS=1, so the deck sets one thread itself
.control
set num_threads=1
.endc

.end
