* Thorac chain delay from the trip to EN, 30 mV over the corner's own DC trip
.include spice/thorac_por.spice

* trip search: a second detector on a 0.1 mV/us ramp, as the detector's DC trip bench
VTS TRIP_SUPPLY 0 PWL(0 0 10u 0.2 7.01m 0.9)
RTS TRIP_SUPPLY TRIP_VDD 10
XTRIP TRIP_VDD 0 TRIP_TRIG_N 0 0 thorac_detector
CTRIP TRIP_TRIG_N 0 2f
BTRIP TRIP_MARGIN 0 V = v(trip_trig_n) - 0.5 * v(trip_vdd)

* The macro's supply settles 50 mV under the trip, over V_sd, so the macro
* waits in INITIAL with SHDN low, then steps to 30 mV over the trip in 1 us.
.param trip=0.5 armed=0
.param settle={armed * (trip - 0.05)} level={armed * (trip + 0.03)}
VSUP SUPPLY 0 PWL(0 0 10u {settle} 40u {settle} 41u {level})
RSUP SUPPLY VDD 10

RAP AC_P 0 1k
RAN AC_N 0 1k

CRST RST 0 100f
CEN EN 0 100f

XDUT AC_P AC_N VDD 0 RST EN 0 thorac_por

.control
save v(trip_vdd) v(trip_margin) v(vdd) v(rst) v(en)
tran 1u 7.01m 0 1u uic
meas tran trip_v find v(trip_vdd) when v(trip_margin)=0 fall=1 from=20u
let level_v = trip_v + 0.03
let half_v = level_v / 2
set level = $&level_v
set half = $&half_v
alterparam trip = $&trip_v
alterparam armed = 1
reset
* EN follows the step within 6.3 us at every corner, and the run goes on 39 us
* past the 20 us limit
tran 10n 100u 0 20n uic
meas tran rst_delay trig at=41u targ v(rst) val=$half rise=1 td=41u
meas tran en_delay trig at=41u targ v(en) val=$half rise=1 td=41u
let rst_us = rst_delay * 1e6
let chain_us = en_delay * 1e6
echo "level_v = $level"
echo "rst_us = $&rst_us"
echo "chain_us = $&chain_us"
.endc
.end
