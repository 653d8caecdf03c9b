* Thorac re-arm after a collapse that outruns the brown-out path
.include spice/thorac_por.spice

* A forced supply ramps to {vdd} in 20 us and holds while the macro enables,
* then collapses with time constant tau, far faster than the brown-out path.
* It is let go once it is near zero, and the standard harvester's first
* half-cycle brings the supply back.
.param tau=1u ramp=20u fall=60u release={fall + 15 * tau} start=100u
BSUP SUPPLY 0 V = time < ramp ? {vdd} * time / ramp : (time < fall ? {vdd} : {vdd} * exp(-(time - fall) / tau))
* 10 Ohm from the forced supply, open after the release
BLINK VDD SUPPLY I = time < {release} ? (v(vdd) - v(supply)) / 10 : 0

* standard harvester, at rest until the start
VH HP HN sin(0 {vdd} 1k {start})
RS HP AC_P 1k
CS HN AC_N 10u
RDCP AC_P 0 1G
RDCN AC_N 0 1G

* storage, logic load and the outputs' loads
CST VDD 0 10n
RLD VDD 0 20k
CRST RST 0 100f
CEN EN 0 100f

XDUT AC_P AC_N VDD 0 RST EN 0 thorac_por

* The run stops 250 us into the harvester's half-cycle, where the supply is
* near its peak and far past a trimmed turn-on at 0.95 V (281 us at sf_cold).
.control
save v(vdd) v(rst) v(en)
tran 10n 350u 0 20n uic
wrdata outrun.txt v(vdd) v(rst) v(en)
.endc
.end
