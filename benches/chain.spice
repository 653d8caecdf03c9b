* Thorac chain delay from the trip to EN at a fixed supply
.include spice/thorac_por.spice

* The supply settles at 0.45 V, under the tt trip, then steps to 30 mV
* over the DC trip (0.527 V) and stays there.
.param level=0.557
VSUP SUPPLY 0 PWL(0 0 10u 0.45 40u 0.45 41u {level})
RSUP SUPPLY VDD 10

RAP AC_P 0 1k
RAN AC_N 0 1k

CRST RST 0 100f
CEN EN 0 100f

XDUT AC_P AC_N VDD 0 RST EN thorac_por

.control
save v(vdd) v(rst) v(en)
tran 10n 200u 0 20n uic
meas tran rst_delay trig at=41u targ v(rst) val=0.26 rise=1
meas tran en_delay trig at=41u targ v(en) val=0.26 rise=1
let rst_us = rst_delay * 1e6
let chain_us = en_delay * 1e6
echo "rst_us = $&rst_us"
echo "chain_us = $&chain_us"
.endc
.end
