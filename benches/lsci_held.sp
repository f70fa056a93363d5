MOLT_LSCI_X1 held state after each edge of A

XDUT A Y VDD VDDH VSS MOLT_LSCI_X1
VVDD VDD 0 {vdd}
VVDDH VDDH 0 {vddh}
VVSS VSS 0 0
CLOAD Y 0 10f

* each state is held for 400 ns, so that floating nodes reach their leakage balance, and read over its
* last 20 ns
VA A 0 PWL(0 0 5n 0 5.1n {vdd} 405n {vdd} 405.1n 0)

.tran 100p 805n

.meas tran nl2_high find v(xdut.nl2) at=404n
.meas tran nl3_high find v(xdut.nl3) at=404n
.meas tran nr2_high find v(xdut.nr2) at=404n
.meas tran nr3_high find v(xdut.nr3) at=404n
.meas tran nl2_low find v(xdut.nl2) at=804n
.meas tran nl3_low find v(xdut.nl3) at=804n
.meas tran nr2_low find v(xdut.nr2) at=804n
.meas tran nr3_low find v(xdut.nr3) at=804n
.meas tran vddh_high avg i(VVDDH) from=384n to=404n
.meas tran vddh_low avg i(VVDDH) from=784n to=804n
.meas tran vdd_high avg i(VVDD) from=384n to=404n
.meas tran vdd_low avg i(VVDD) from=784n to=804n

* with A high nl2 rests at VSS, nl3 at VDD and the right ladder at VDDH; with A low the mirror
.meas tran rest_high_mv param='max(max(abs(nl2_high), abs(nl3_high-vdd)), max(abs(nr2_high-vddh), abs(nr3_high-vddh)))*1e3'
.meas tran rest_low_mv param='max(max(abs(nl2_low-vddh), abs(nl3_low-vddh)), max(abs(nr2_low), abs(nr3_low-vdd)))*1e3'
.meas tran rest_mv param='max(rest_high_mv, rest_low_mv)'
.meas tran vddh_current_na param='max(abs(vddh_high), abs(vddh_low))*1e9'
.meas tran power_nw param='max(-vdd*vdd_high-vddh*vddh_high, -vdd*vdd_low-vddh*vddh_low)*1e9'

* ngspice runs a second thread even with OMP_NUM_THREADS=1, so the deck sets one thread itself
.control
set num_threads=1
.endc

.end
