* Thorac enable delay after a supply step
.include spice/thorac_delay.spice

* supply step, 10 ns edge through 10 Ohm
VSTEP SUPPLY 0 PWL(0 0 100n 0 110n {vdd})
RSTEP SUPPLY VDD 10

* START follows the supply, CLEAR is held low
RSTART SUPPLY START 1k
RCLEAR CLEAR 0 1k

* DONE drives one NAND input
CDONE DONE 0 2f

XDUT VDD START CLEAR DONE 0 thorac_delay

.control
save v(supply) v(vdd) v(done)
tran 0.1n 2u 0 0.1n uic
let half = 0.5 * vecmax(v(supply))
meas tran t_step trig v(vdd) val=$&half rise=1 targ v(done) val=$&half rise=1
let delay_ns = t_step * 1e9
echo "delay_ns = $&delay_ns"
.endc
.end
