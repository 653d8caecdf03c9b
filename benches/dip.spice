* Thorac on slow supply dips to floors around the shutdown thresholds
.include spice/thorac_por.spice

* largest time step, 20 ns wherever RST or EN can switch
.param max_step=20n
.csparam tmax={max_step}

* threshold search
* A second shutdown detector on a fall from 0.7 V to 0.25 V and back at
* 1 mV/us, while the macro's supply is held at zero (armed=0). At 1 mV/us
* both thresholds lie within 0.25 mV of those read at 0.1 mV/us at the five
* corners, for a tenth of the time, and within 1 mV with 100 fF on SHDN,
* about its load in the macro, in place of the 4 fF of the margin bench.
.param armed=0 slope=1e3 top=0.7 bottom=0.25
.param search_settle=100u search_fall={search_settle + (top - bottom) / slope}
.param search_stop={search_fall + (top - bottom) / slope}
.csparam search_settle={search_settle}
.csparam search_fall={search_fall}
.csparam search_stop={search_stop}
VSD SD_SUPPLY 0 PWL(0 0 10u {(1 - armed) * top} {search_settle} {(1 - armed) * top}
+ {search_fall} {(1 - armed) * bottom} {search_stop} {(1 - armed) * top})
RSD SD_SUPPLY SD_VDD 10
XSD SD_VDD SD_SHDN 0 thorac_shutdown
CSD SD_SHDN 0 4f
BSD SD_MARGIN 0 V = v(sd_shdn) - 0.5 * v(sd_vdd)

* dip floors
* By default five: 5 mV under the falling V_sd, at it, midway to the release,
* at the release and 5 mV over it. With sweep=1 the floors run from
* sweep_under below the falling V_sd to sweep_over above the release in
* steps of sweep_step, and the control section sets their count.
.param fall_v=0.4 rise_v=0.4 dips=5
.param sweep=0 sweep_under=20m sweep_over=20m sweep_step=2m
.csparam sweep={sweep}
.csparam sweep_span={sweep_under + sweep_over}
.csparam sweep_step={sweep_step}
.func bottom_at(k) {sweep > 0.5 ? fall_v - sweep_under + sweep_step * k :
+ (k < 0.5 ? fall_v - 5m : (k < 1.5 ? fall_v : (k < 2.5 ? 0.5 * (fall_v + rise_v) :
+ (k < 3.5 ? rise_v : rise_v + 5m))))}

* supply
* Up to {vdd} in 20 us, held until 60 us for the first enable. Each dip
* falls in 50 us, stays 20 us at its floor, climbs back in 50 us and holds
* {vdd} for 40 us, long enough to reset and enable again.
.param ramp=20u settle=60u fall=50u low=20u climb=50u hold=40u
.param period={fall + low + climb + hold}
.csparam settle={settle}
.csparam period={period}
.func dip_shape(p, level) {p < fall ? vdd - (vdd - level) * p / fall : (p < fall + low ? level :
+ (p < fall + low + climb ? level + (vdd - level) * (p - fall - low) / climb : vdd))}
.func dip_index(t) {floor((t - settle) / period)}
.func supply(t) {t < settle ? vdd * min(t / ramp, 1) : (dip_index(t) > dips - 0.5 ? vdd :
+ dip_shape(t - settle - period * dip_index(t), bottom_at(dip_index(t))))}
BSUP SUPPLY 0 V = armed * supply(time)
RSUP SUPPLY VDD 10
CST VDD 0 10n

* harvester pins at rest
RAP AC_P 0 1k
RAN AC_N 0 1k

CRST RST 0 100f
CEN EN 0 100f

XDUT AC_P AC_N VDD 0 RST EN 0 thorac_por

.control
save v(sd_vdd) v(sd_margin) v(vdd) v(rst) v(en)
tran 1u $&search_stop 0 1u uic
meas tran vsd_fall_v find v(sd_vdd) when v(sd_margin)=0 rise=1 from=$&search_settle
meas tran vsd_rise_v find v(sd_vdd) when v(sd_margin)=0 fall=1 from=$&search_fall
* the last sweep floor is the first at or over the release plus sweep_over
let count = 5
if sweep > 0.5
  let count = ceil((vsd_rise_v - vsd_fall_v + sweep_span) / sweep_step - 1e-6) + 1
end
let stop = settle + count * period
set dips = $&count
alterparam fall_v = $&vsd_fall_v
alterparam rise_v = $&vsd_rise_v
alterparam dips = $&count
alterparam armed = 1
reset
tran 20n $&stop 0 $&tmax uic
wrdata dip.txt v(vdd) v(rst) v(en)
* the measurement checks the trace against this count
echo "dips $dips" > dip_plan.txt
.endc
.end
