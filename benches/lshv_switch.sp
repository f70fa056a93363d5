MOLT_LSHV_X1 switching with slow input edges

XDUT A Y VDD VDDIO VSS MOLT_LSHV_X1
VVDD VDD 0 {vdd}
VVDDIO VDDIO 0 {vddio}
VVSS VSS 0 0
CLOAD Y 0 10f

* the 2.5 ns edge is taken from 10% to 90%, so the whole ramp is 3.125 ns
VA A 0 PWL(0 0 5n 0 8.125n {vdd} 30n {vdd} 33.125n 0)

* a 2 ps step ended in "timestep too small" at a ramp corner in one run, 5 ps never did
.tran 5p 55n

.meas tran t_rise trig v(A) val={vdd/2} rise=1 targ v(Y) val={vddio/2} rise=1
.meas tran t_fall trig v(A) val={vdd/2} fall=1 targ v(Y) val={vddio/2} fall=1
.meas tran t_edge_rise trig v(Y) val={0.1*vddio} rise=1 targ v(Y) val={0.9*vddio} rise=1
.meas tran t_edge_fall trig v(Y) val={0.9*vddio} fall=1 targ v(Y) val={0.1*vddio} fall=1
.meas tran v_high find v(Y) at=29.9n
.meas tran v_low find v(Y) at=54.9n

.meas tran delay_rise_ps param='t_rise*1e12'
.meas tran delay_fall_ps param='t_fall*1e12'
.meas tran edge_rise_ps param='t_edge_rise*1e12'
.meas tran edge_fall_ps param='t_edge_fall*1e12'
.meas tran y_high_mv param='abs(vddio-v_high)*1e3'
.meas tran y_low_mv param='abs(v_low)*1e3'

* ngspice runs a second thread even with OMP_NUM_THREADS=1, so the deck sets one thread itself
.control
set num_threads=1
.endc

.end
