* Thorac trim choice per die: untrimmed DC trip, then the 1 kHz turn-on untrimmed and in the chosen state
.include spice/thorac_por.spice

* largest time step, 20 ns wherever RST or EN can switch
.param max_step=20n
.csparam tmax={max_step}

* harvest=0 drives VDD from the trip ramp with the harvester at rest,
* harvest=1 leaves VDD to the harvester
.param harvest=0 trim=0
.param peak={vdd}

* standard harvester: floating sine, 1 kOhm and 10 uF in series
VH HP HN sin(0 {harvest * peak} 1k)
RS HP AC_P 1k
CS HN AC_N 10u
RDCP AC_P 0 1G
RDCN AC_N 0 1G

* trip ramp, 0.1 mV/us from 0.3 V, as slow as on the detector's trip bench
VRAMP RAMP 0 PWL(0 0 10u 0.3 6.01m 0.9)
RRAMP RAMP VDD {harvest > 0.5 ? 1e12 : 10}

* storage, logic load and the outputs' loads
CST VDD 0 10n
RLD VDD 0 20k
CRST RST 0 100f
CEN EN 0 100f

* TRIM strap
RTRIML TRIM 0 {trim > 0.5 ? 1e12 : 1}
RTRIMH TRIM VDD {trim > 0.5 ? 1 : 1e12}

XDUT AC_P AC_N VDD 0 RST EN TRIM thorac_por

BHALF MARGIN 0 V = v(xdut.trig_n) - 0.5 * v(vdd)

* The trip is taken from the macro's own detector, so that the trim choice and
* both turn-ons see one mismatch draw. VGATE follows EN, which stays low until
* after the trip, so the detector senses as it does alone on its bench.
* The ramp steps at most 100 ns, because at 1 us the solver stepped over the
* 2 us TRIG_N pulse and no trip was seen. The run stops once TRIG_N has fallen.
.control
* TRIM goes high when the untrimmed trip is under this supply
let rule_v = 0.50
echo "rule_v = $&rule_v"

* untrimmed trip
save v(vdd) v(margin) v(xdut.vgate) v(rst) v(en)
stop when v(margin) < -0.1
tran 1u 6.01m 0 100n uic
meas tran trip_v find v(vdd) when v(margin)=0 fall=1 from=20u
meas tran trip_at when v(margin)=0 fall=1 from=20u
meas tran vgate_trip_v find v(xdut.vgate) at=trip_at
let trim = trip_v lt rule_v
echo "trim = $&trim"
set trim = $&trim

* untrimmed turn-on
alterparam harvest=1
reset
tran 10n 0.25m 0 $&tmax uic
wrdata trim_untrimmed.txt v(vdd) v(rst) v(en)

* turn-on in the chosen state
* It is run again when TRIM stays low, which shows that reset kept the draw.
alterparam trim = $trim
reset
tran 10n 0.25m 0 $&tmax uic
wrdata trim_chosen.txt v(vdd) v(rst) v(en)
.endc
.end
