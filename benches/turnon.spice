* Thorac turn-on voltage on the first rising half-cycle, 60 Hz and 1 kHz
.include spice/thorac_por.spice

* largest time step, 20 ns wherever RST or EN can switch
.param max_step=20n
.csparam tmax={max_step}

* standard harvester: floating sine, 1 kOhm and 10 uF in series
VH HP HN sin(0 {vdd} {frequency})
.param frequency=1k
RS HP AC_P 1k
CS HN AC_N 10u
RDCP AC_P 0 1G
RDCN AC_N 0 1G

* storage, logic load and the outputs' loads
CST VDD 0 10n
RLD VDD 0 20k
CRST RST 0 100f
CEN EN 0 100f

* TRIM strap, tied low unless the row sets trim=1
.param trim=0
RTRIML TRIM 0 {trim > 0.5 ? 1e12 : 1}
RTRIMH TRIM VDD {trim > 0.5 ? 1 : 1e12}

XDUT AC_P AC_N VDD 0 RST EN TRIM thorac_por

* Each run stops once enable is up and reset is down again, which ends the
* first turn-on and its overlap. Without a turn-on it runs until the supply is
* well past 0.95 V, the highest turn-on that a trimmed macro may give, at the
* slowest corner: 0.18 ms at 1 kHz and 2.11 ms at 60 Hz (sf_cold). A turn-on
* past the end fails the measurement. ngspice drops a stop condition on reset,
* so each run sets its own.
.control
save v(vdd) v(rst) v(en)
stop when v(en) > 0.3 when v(rst) < 0.05
tran 10n 0.25m 0 $&tmax uic
wrdata turnon_1k.txt v(vdd) v(rst) v(en)
alterparam frequency=60
reset
stop when v(en) > 0.3 when v(rst) < 0.05
tran 20n 2.5m 0 $&tmax uic
wrdata turnon_60.txt v(vdd) v(rst) v(en)
.endc
.end
