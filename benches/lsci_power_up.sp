MOLT_LSCI_X1 output after a tracking power-up with A held

XLOW ALOW YLOW VDD VDDH VSS MOLT_LSCI_X1
XHIGH VDD YHIGH VDD VDDH VSS MOLT_LSCI_X1
VVDD VDD 0 PWL(0 0 20n 0 1.02u {vdd})
VVDDH VDDH 0 PWL(0 0 20n 0 1.02u {vddh})
VVSS VSS 0 0
VALOW ALOW 0 0
CLOWLOAD YLOW 0 10f
CHIGHLOAD YHIGH 0 10f

.tran 100p 1.1u

.meas tran y_low find v(YLOW) at=1.09u
.meas tran y_high find v(YHIGH) at=1.09u

* A held low must leave Y at VDD, A held high at VDDH
.meas tran y_low_mv param='abs(y_low-vdd)*1e3'
.meas tran y_high_mv param='abs(vddh-y_high)*1e3'

* ngspice runs a second thread even with OMP_NUM_THREADS=1, so the deck sets one thread itself
.control
set num_threads=1
.endc

.end
