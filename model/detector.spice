* Thorac model characterisation: detector trip against the supply's slope
.include header.spice
.include cells.spice

* supply ramps from zero at {slope} V/s, then holds at 0.9 V
.param slope=10k
VSUP SUPPLY 0 PWL(0 0 {0.9/slope} 0.9 1 0.9)
RSUP SUPPLY VDD 10

VGATE GATE_S 0 0
RGATE GATE_S VGATE 1k
CTRIG TRIG_N 0 2f

* TRIM strap, tied low unless the model bench sets trim=1
.param trim=0
RTRIML TRIM 0 {trim > 0.5 ? 1e12 : 1}
RTRIMH TRIM VDD {trim > 0.5 ? 1 : 1e12}

XDUT VDD VGATE TRIG_N 0 TRIM thorac_detector

BHALF MARGIN 0 V = v(trig_n) - 0.5 * v(vdd)

.control
save v(vdd) v(margin)
tran 0.2u 1m 0 0.2u uic
meas tran trip_fast find v(vdd) when v(margin)=0 fall=1 from=20u
alterparam slope=1k
reset
tran 1u 1m 0 1u uic
meas tran trip_medium find v(vdd) when v(margin)=0 fall=1 from=200u
alterparam slope=100
reset
tran 5u 9m 0 5u uic
meas tran trip_slow find v(vdd) when v(margin)=0 fall=1 from=2m
.endc
.end
