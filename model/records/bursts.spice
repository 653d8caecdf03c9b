* Thorac brown-out and re-arm on three 1 kHz bursts, Verilog-A model
.control
pre_osdi thorac_por.osdi
.endc
.include thorac_model.spice
.param vdd=1.8 frequency=1k load=20k
.temp 27

* standard harvester, two cycles on and 2 ms off, three times
BH HP HN V = {vdd} * sin(2 * pi * frequency * time) * (u(2m - time) + u(time - 4m) * u(6m - time) + u(time - 8m) * u(10m - time))
RS HP AC_P 1k
CS HN AC_N 10u
RDCP AC_P 0 1G
RDCN AC_N 0 1G

* storage and logic load; the load takes the supply under 0.1 V in each gap
CST VDD 0 10n
RLD VDD 0 {load}
CRST RST 0 100f
CEN EN 0 100f

NDUT AC_P AC_N VDD 0 RST EN 0 thorac_model

.control
save v(vdd) v(rst) v(en)
tran 20n 12m 0 20n uic
wrdata bursts.txt v(vdd) v(rst) v(en)
.endc
.end
