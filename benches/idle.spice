* Thorac supply current after enable, DC supply
.include spice/thorac_por.spice

* DC through the harvester's 1 kOhm, ramped over 100 us
VDC SOURCE AC_N PWL(0 0 100u {vdd})
RS SOURCE AC_P 1k
RDCP AC_P 0 1G
RDCN AC_N 0 1G

CST VDD 0 10n
CRST RST 0 100f
CEN EN 0 100f

XDUT AC_P AC_N VDD 0 RST EN 0 thorac_por

.control
save v(vdd) v(rst) v(en) i(vdc)
tran 20n 3.3m 0 20n uic
let isupply = -i(vdc)
wrdata idle.txt v(vdd) v(rst) v(en) isupply
.endc
.end
