* Thorac model characterisation: SHDN release on a rising supply
.include header.spice
.include cells.spice

* up from zero to 0.9 V at {slope} V/s
.param slope=10k
VSUP SUPPLY 0 PWL(0 0 {0.9/slope} 0.9 1 0.9)
RSUP SUPPLY VDD 10

XDUT VDD SHDN 0 thorac_shutdown

* SHDN's load, the logic, held in INITIAL
XLOGIC VDD VDD 0 SHDN RST EN VGATE START CLEAR 0 thorac_logic
CRST RST 0 100f
CEN EN 0 100f

BSHDN SHDN_MARGIN 0 V = v(shdn) - 0.5 * v(vdd)

.control
save v(vdd) v(shdn_margin)
tran 0.1u 100u 0 0.1u uic
meas tran release_fast find v(vdd) when v(shdn_margin)=0 fall=1 from=20u
alterparam slope=1k
reset
tran 1u 0.9m 0 1u uic
meas tran release_medium find v(vdd) when v(shdn_margin)=0 fall=1 from=200u
alterparam slope=100
reset
tran 5u 9m 0 5u uic
meas tran release_slow find v(vdd) when v(shdn_margin)=0 fall=1 from=2m
.endc
.end
