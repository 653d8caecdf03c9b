* Thorac reset and enable after a supply step
.include spice/thorac_por.spice

* supply step, 10 ns edge through 10 Ohm
VSTEP SUPPLY 0 PWL(0 0 100n 0 110n {vdd})
RSTEP SUPPLY VDD 10

* harvester pins at rest
RAP AC_P 0 1k
RAN AC_N 0 1k

CRST RST 0 100f
CEN EN 0 100f

* TRIM strap, tied low unless the row sets trim=1
.param trim=0
RTRIML TRIM 0 {trim > 0.5 ? 1e12 : 1}
RTRIMH TRIM VDD {trim > 0.5 ? 1 : 1e12}

XDUT AC_P AC_N VDD 0 RST EN TRIM thorac_por

* Second case: 1 mA pushed into the latch's EN_I during the edge drives it
* above the supply, so the latch is held set, the wrong way, against the clear.
.param force=0
IFORCE 0 xdut.xlog.en_i PULSE(0 {force} 100n 1n 1n 20n)

* EN comes within 1 us of the step at every corner. The run goes on to
* 1.5 us, so an EN that falls again after its first rise is seen.
.control
save v(vdd) v(rst) v(en) v(xdut.xlog.en_i)
tran 0.1n 1.5u 0 0.1n uic
wrdata step.txt v(vdd) v(rst) v(en)
meas tran en_i_normal find v(xdut.xlog.en_i) at=118n
alterparam force=1m
reset
tran 0.1n 1.5u 0 0.1n uic
wrdata step_forced.txt v(vdd) v(rst) v(en)
meas tran en_i_forced find v(xdut.xlog.en_i) at=118n
.endc
.end
