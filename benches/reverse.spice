* Thorac current drawn from a charged supply while the harvester is at rest
.include spice/thorac_por.spice

* supply held at {vdd}, ramped over 100 us
VSUP SUPPLY 0 PWL(0 0 100u {vdd})
RSUP SUPPLY VDD 10

* harvester at rest: its source is at zero, its 1 kOhm and 10 uF remain
RS HP AC_P 1k
CS HP AC_N 10u
RDCP AC_P 0 1G
RDCN AC_N 0 1G

CRST RST 0 100f
CEN EN 0 100f

XDUT AC_P AC_N VDD 0 RST EN 0 thorac_por

.control
save i(vsup)
tran 1u 2m 0 1u uic
meas tran supply_avg avg i(vsup) from=1m to=2m
let current_ua = -supply_avg * 1e6
echo "current_ua = $&current_ua"
.endc
.end
