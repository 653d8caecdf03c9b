* Thorac brown-out on an exponential supply collapse, Verilog-A model
.control
pre_osdi thorac_por.osdi
.endc
.include thorac_model.spice
.param vdd=1.8 tau=25u cycles=1
.temp 27

* The supply ramps to {vdd} in 100 us, holds until 300 us, then falls
* exponentially with time constant tau and rests at zero. The storage is
* fed through 10 Ohm, so VDD follows the source within 0.1 us.
.param rise=100u hold=300u rest=500u
.param period={hold + 12 * tau + rest}
.csparam stop={cycles * period}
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

NDUT AC_P AC_N VDD 0 RST EN 0 thorac_model

.control
save v(vdd) v(rst) v(en)
tran 20n $&stop 0 20n uic
wrdata brownout.txt v(vdd) v(rst) v(en)
.endc
.end
