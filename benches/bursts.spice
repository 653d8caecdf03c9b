* Thorac brown-out and re-arm on three 1 kHz bursts
.include spice/thorac_por.spice

* largest time step, 20 ns wherever RST or EN can switch
.param max_step=20n
.csparam tmax={max_step}

* standard harvester, two cycles on and 2 ms off, three times
.param frequency=1k
BH HP HN V = {vdd} * sin(2 * pi * frequency * time) * (u(2m - time) + u(time - 4m) * u(6m - time) + u(time - 8m) * u(10m - time))
RS HP AC_P 1k
CS HN AC_N 10u
RDCP AC_P 0 1G
RDCN AC_N 0 1G

* storage and logic load; the load takes the supply under 0.1 V in each gap
CST VDD 0 10n
.param load=20k
RLD VDD 0 {load}
CRST RST 0 100f
CEN EN 0 100f

XDUT AC_P AC_N VDD 0 RST EN 0 thorac_por

* The run stops in the last gap once the supply is under 0.1 V, below the
* 0.2 V where edges count. That is by 10.4 ms at tt and sf_cold, and the run
* ends at 10.6 ms otherwise.
.control
save v(vdd) v(rst) v(en)
stop when time > 10m when v(vdd) < 0.1
tran 20n 10.6m 0 $&tmax uic
wrdata bursts.txt v(vdd) v(rst) v(en)
.endc
.end
