* Thorac brown-out on an exponential supply collapse, three times
.include spice/thorac_por.spice

* largest time step, 20 ns wherever RST or EN can switch
.param max_step=20n
.csparam tmax={max_step}

* Each cycle ramps the supply to {vdd} in 100 us, holds it until 300 us, then
* lets it fall exponentially with time constant tau to zero, and rests at
* zero until the next cycle. The supply is under 0.2 V for over 300 us
* between cycles, far longer than the microsecond after which the latch must
* have forgotten. The storage is fed through 10 Ohm, so VDD
* follows the source within 0.1 us.
.param tau=25u cycles=3 rise=100u hold=300u rest=100u
.param period={hold + 12 * tau + rest}
* The measurement takes the period from the trace's length, so several cycles
* run to the end of the last rest. A single cycle stops 4 tau into its
* collapse, with the supply under 2 % of vdd and far below 0.2 V, where no
* edge counts.
.csparam stop={cycles > 1 ? cycles * period : hold + 4 * tau}
.func phase(t) {t - period * floor(t / period)}
.func shape(s) {s < rise ? s / rise : (s < hold ? 1 : (s < hold + 12 * tau ? exp(-(s - hold) / tau) : 0))}
BSUP SUPPLY 0 V = time < cycles * period ? {vdd} * shape(phase(time)) : 0
RSUP SUPPLY VDD 10
CST VDD 0 10n

* harvester pins at rest
RAP AC_P 0 1k
RAN AC_N 0 1k

CRST RST 0 100f
CEN EN 0 100f

XDUT AC_P AC_N VDD 0 RST EN 0 thorac_por

.control
save v(vdd) v(rst) v(en)
tran 20n $&stop 0 $&tmax uic
wrdata collapse.txt v(vdd) v(rst) v(en)
.endc
.end
