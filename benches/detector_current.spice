* Thorac detector supply current with the sensing rail on, 1.98 V
.include spice/thorac_detector.spice

* top of the harvester's range, ramped in 10 us
VSUP SUPPLY 0 PWL(0 0 10u 1.98)
RSUP SUPPLY VDD 10

* VGATE low, as during a reset
VGATE GATE_S 0 0
RGATE GATE_S VGATE 1k

CTRIG TRIG_N 0 2f

XDUT VDD VGATE TRIG_N 0 0 thorac_detector

.control
save i(vsup)
tran 0.1u 60u 0 0.1u uic
meas tran isupply avg i(vsup) from=40u to=60u
let current_ua = -isupply * 1e6
echo "current_ua = $&current_ua"
.endc
.end
