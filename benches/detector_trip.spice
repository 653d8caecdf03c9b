* Thorac detector DC trip on a slow rising supply ramp
.include spice/thorac_detector.spice

* 0.1 mV/us through the trip region, slow against the detector's response
VSUP SUPPLY 0 PWL(0 0 10u 0.2 7.01m 0.9)
RSUP SUPPLY VDD 10

* VGATE low, as in INITIAL
VGATE GATE_S 0 0
RGATE GATE_S VGATE 1k

* TRIG_N drives one NOR input
CTRIG TRIG_N 0 2f

XDUT VDD VGATE TRIG_N 0 0 thorac_detector

BHALF MARGIN 0 V = v(trig_n) - 0.5 * v(vdd)

.control
save v(vdd) v(margin)
tran 1u 7.01m 0 1u uic
meas tran trip_v find v(vdd) when v(margin)=0 fall=1 from=20u
.endc
.end
