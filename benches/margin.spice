* Thorac detector trip against the shutdown threshold V_sd
.include spice/thorac_detector.spice
.include spice/thorac_shutdown.spice

* detector: 0.1 mV/us up through the trip, VGATE low as in INITIAL
VTS TRIP_SUPPLY 0 PWL(0 0 10u 0.2 7.01m 0.9)
RTS TRIP_SUPPLY TRIP_VDD 10
VGATE GATE_S 0 0
RGATE GATE_S VGATE 1k
XDET TRIP_VDD VGATE TRIG_N 0 0 thorac_detector
CTRIG TRIG_N 0 2f
BTRIP TRIP_MARGIN 0 V = v(trig_n) - 0.5 * v(trip_vdd)

* shutdown detector: 0.1 mV/us down from 0.6 V after the kick settles, then
* back up, for V_sd on the fall and the release on the rise
VSS_SUP SHDN_SUPPLY 0 PWL(0 0 10u 0.6 100u 0.6 3.6m 0.25 7.1m 0.6)
RSS SHDN_SUPPLY SHDN_VDD 10
XSHD SHDN_VDD SHDN 0 thorac_shutdown
CSHDN SHDN 0 4f
BSHDN SHDN_MARGIN 0 V = v(shdn) - 0.5 * v(shdn_vdd)

.control
save v(trip_vdd) v(trip_margin) v(shdn_vdd) v(shdn_margin)
tran 1u 7.1m 0 1u uic
meas tran trip_v find v(trip_vdd) when v(trip_margin)=0 fall=1 from=20u
meas tran vsd_v find v(shdn_vdd) when v(shdn_margin)=0 rise=1 from=100u
meas tran release_v find v(shdn_vdd) when v(shdn_margin)=0 fall=1 from=3.6m
let margin = trip_v - vsd_v
let hysteresis = release_v - vsd_v
let release_margin = trip_v - release_v
echo "margin_v = $&margin"
echo "hysteresis_v = $&hysteresis"
echo "release_margin_v = $&release_margin"
.endc
.end
