* Thorac rectifier drop at 100 uA, DC input
.include spice/thorac_rectifier.spice

* {vdd} DC across the harvester pins through 10 Ohm
VAC SOURCE AC_N {vdd}
RAC SOURCE AC_P 10
RDCN AC_N 0 1G

* 100 uA load
ILOAD VDD 0 100u
CST VDD 0 10n

XDUT AC_P AC_N VDD 0 thorac_rectifier

.control
tran 1u 200u 0 1u uic
let drop = v(ac_p) - v(ac_n) - v(vdd)
meas tran drop_v find drop at=190u
.endc
.end
