* Thorac reset width after a supply dip that follows the start of a reset
.include spice/thorac_por.spice

* The supply rises at 10 mV/us, as on a 1 kHz half-cycle. As soon as RST
* rises it falls back to 0.43 V, under the trip (0.50 V) but over V_sd
* (0.42 V), to cut the reset short with SHDN and VGATE low. The detector lets
* go more slowly than the latch sets, so EN may still follow at 0.43 V;
* aborted counts the resets that were cut short. At 60 us the supply steps to
* {vdd} with a 10 ns edge.
CSEEN SEEN 0 1p
RSEEN SEEN 0 1G
BSEEN 0 SEEN I = (v(vdd) > 0.2) ? ((v(rst) > 0.5 * v(vdd)) ? 3u : 0) : 0
BSUP SUPPLY 0 V = (1 - min(max((time - 60u) / 10n, 0), 1)) * ((1 - min(v(seen), 1)) * min(0.6, time * 1e4) + min(v(seen), 1) * 0.43) + min(max((time - 60u) / 10n, 0), 1) * {vdd}
RSUP SUPPLY VDD 10

RAP AC_P 0 1k
RAN AC_N 0 1k

CRST RST 0 100f
CEN EN 0 100f

XDUT AC_P AC_N VDD 0 RST EN 0 thorac_por

.control
save v(vdd) v(rst) v(en)
tran 1n 62u 0 1n uic
wrdata abort.txt v(vdd) v(rst) v(en)
.endc
.end
