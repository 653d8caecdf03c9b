* Thorac rectifier, current drawn from a charged supply with the harvester at rest
.include spice/thorac_rectifier.spice

* supply held at {vdd}, ramped over 100 us
VSUP SUPPLY 0 PWL(0 0 100u {vdd})
RSUP SUPPLY VDD 10

* harvester at rest: its source is at zero, its 1 kOhm and 10 uF remain
RS HP AC_P 1k
CS HP AC_N 10u
RDCP AC_P 0 1G
RDCN AC_N 0 1G

XDUT AC_P AC_N VDD 0 thorac_rectifier

.control
save i(vsup)
tran 1u 2m 0 1u uic
meas tran supply_avg avg i(vsup) from=1m to=2m
let current_na = -supply_avg * 1e9
echo "current_na = $&current_na"
.endc
.end
