* Thorac detector noise referred to the supply at the trip
.include spice/thorac_detector.spice

.param level=0.5
VSUP VDD 0 DC {level} AC 1

VGATE GATE_S 0 0
RGATE GATE_S VGATE 1k
CTRIG TRIG_N 0 2f

XDUT VDD VGATE TRIG_N 0 0 thorac_detector

.control
* find the supply at which TRIG_N sits at half the supply
dc vsup 0.3 0.8 0.5m
let margin = v(trig_n) - 0.5 * v(vdd)
meas dc coarse_v find v(vdd) when margin=0 fall=1

* Again over 2 mV in 2 uV steps. The detector's gain is near 1e5, so at the
* coarse figure the operating point sits on a rail and the noise reads nil.
let start = coarse_v - 1m
let stop = coarse_v + 1m
dc vsup $&start $&stop 2u
let margin = v(trig_n) - 0.5 * v(vdd)
let slope = deriv(v(trig_n))
meas dc trip_v find v(vdd) when margin=0 fall=1
meas dc gain find slope when margin=0 fall=1
set dc_gain = "$&gain"

* TRIG_N's noise at that supply over the DC gain, so only the detector's own
* bandwidth counts; the input-referred spectrum grows without bound above it
alter vsup dc = $&trip_v
noise v(trig_n) vsup dec 20 1 100meg
let noise_mv = onoise_total / abs($dc_gain) * 1e3
echo "noise_mv = $&noise_mv"
.endc
.end
