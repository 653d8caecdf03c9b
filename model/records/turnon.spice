* Thorac turn-on voltage on the first rising half-cycle, Verilog-A model
.control
pre_osdi thorac_por.osdi
.endc
.include thorac_model.spice
.param vdd=1.8 frequency=200
.temp 27

* standard harvester: floating sine, 1 kOhm and 10 uF in series
VH HP HN sin(0 {vdd} {frequency})
RS HP AC_P 1k
CS HN AC_N 10u
RDCP AC_P 0 1G
RDCN AC_N 0 1G

* storage, logic load and the outputs' loads
CST VDD 0 10n
RLD VDD 0 20k
CRST RST 0 100f
CEN EN 0 100f

NDUT AC_P AC_N VDD 0 RST EN 0 thorac_model

* half a period; the step grows with the period up to 20 ns, because a
* longer one can step over the short reset pulse at ff_hot
.csparam stop={0.5 / frequency} step={min(20u / frequency, 20n)}

.control
save v(vdd) v(rst) v(en)
tran $&step $&stop 0 $&step uic
wrdata turnon.txt v(vdd) v(rst) v(en)
.endc
.end
