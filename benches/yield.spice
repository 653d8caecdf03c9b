* Thorac reset then enable on a 1 kHz rising half-cycle, for the mismatch run
.include spice/thorac_por.spice

* standard harvester
VH HP HN sin(0 {vdd} 1k)
RS HP AC_P 1k
CS HN AC_N 10u
RDCP AC_P 0 1G
RDCN AC_N 0 1G

CST VDD 0 10n
RLD VDD 0 20k
CRST RST 0 100f
CEN EN 0 100f

XDUT AC_P AC_N VDD 0 RST EN 0 thorac_por

* The run stops once enable is up and reset is down again. A sample that
* never enables runs until just after the supply's peak (0.264 to 0.274 ms
* over the corners), which it prints as its von.
.control
save v(vdd) v(rst) v(en)
stop when v(en) > 0.3 when v(rst) < 0.05
tran 10n 0.3m 0 20n uic
wrdata yield.txt v(vdd) v(rst) v(en)
.endc
.end
