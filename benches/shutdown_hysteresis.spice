* Thorac shutdown detector, V_sd on a falling supply and the release on a rising one
.include spice/thorac_shutdown.spice

* 0.1 mV/us from 0.6 V down to 0.28 V and back; the first 100 us settles the kick.
* A ramp of 1 mV/us read about 7 mV more hysteresis, because the flip lags
* the supply near both thresholds.
VSUP SUPPLY 0 PWL(0 0 10u 0.6 100u 0.6 3.3m 0.28 6.5m 0.6)
RSUP SUPPLY VDD 10

* SHDN drives the latch, the EN gate and the delay control
CSHDN SHDN 0 4f

XDUT VDD SHDN 0 thorac_shutdown

BHALF MARGIN 0 V = v(shdn) - 0.5 * v(vdd)

.control
save v(vdd) v(margin)
tran 1u 6.5m 0 1u uic
meas tran vsd_v find v(vdd) when v(margin)=0 rise=1 from=100u
meas tran release_v find v(vdd) when v(margin)=0 fall=1 from=3.3m
let hysteresis = release_v - vsd_v
echo "hysteresis_v = $&hysteresis"
.endc
.end
