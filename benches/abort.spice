* Thorac reset width after a reset that was cut short, fast corner
.include spice/thorac_por.spice

* The supply creeps past the ff_hot trip (0.43 V) and starts a reset, dips
* back to 0.35 V, above V_sd, before enable can set, then steps up.
VSUP SUPPLY 0 PWL(0 0 37u 0.435 37.3u 0.35 60u 0.35 60.01u {vdd})
RSUP SUPPLY VDD 10

RAP AC_P 0 1k
RAN AC_N 0 1k

CRST RST 0 100f
CEN EN 0 100f

XDUT AC_P AC_N VDD 0 RST EN thorac_por

.control
save v(vdd) v(rst) v(en)
tran 1n 62u 0 1n uic
wrdata abort.txt v(vdd) v(rst) v(en)
.endc
.end
