* Thorac shutdown threshold on a slow falling supply
.include spice/thorac_shutdown.spice

* 0.1 mV/us down from 0.8 V; the first 100 us settles the kick
VSUP SUPPLY 0 PWL(0 0 10u 0.8 100u 0.8 6.1m 0.2)
RSUP SUPPLY VDD 10

* SHDN drives the latch, the EN gate and the delay control
CSHDN SHDN 0 4f

XDUT VDD SHDN 0 thorac_shutdown

* SHDN against half the supply, for the measurement only
BHALF MARGIN 0 V = v(shdn) - 0.5 * v(vdd)

.control
save v(vdd) v(margin)
tran 1u 6.1m 0 1u uic
meas tran vsd find v(vdd) when v(margin)=0 rise=1 from=100u
.endc
.end
