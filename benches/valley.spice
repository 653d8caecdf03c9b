* Thorac on 1 kHz valleys that dip just under the shutdown threshold
.include spice/thorac_por.spice

* standard harvester, running on
VH HP HN sin(0 {vdd} 1k)
RS HP AC_P 1k
CS HN AC_N 10u
RDCP AC_P 0 1G
RDCN AC_N 0 1G

* The load is a little heavier than standard, so that at tt the valleys
* between half-cycles reach about 0.405 V, under V_sd (0.42 V).
.param load=16.5k
CST VDD 0 10n
RLD VDD 0 {load}
CRST RST 0 100f
CEN EN 0 100f

XDUT AC_P AC_N VDD 0 RST EN 0 thorac_por

.control
save v(vdd) v(rst) v(en)
tran 20n 6m 0 20n uic
wrdata valley.txt v(vdd) v(rst) v(en)
.endc
.end
