* Thorac enable delay at the lowest and highest supply
.include spice/thorac_delay.spice

.param supply=0.55
VDD VDD 0 {supply}

* START and CLEAR as the logic drives them, 1 ns edges through 1 kOhm
VSTART START_S 0 PULSE(0 {supply} 1u 1n 1n 20u 40u)
VCLEAR CLEAR_S 0 PULSE({supply} 0 1u 1n 1n 20u 40u)
RSTART START_S START 1k
RCLEAR CLEAR_S CLEAR 1k

* DONE drives one NAND input
CDONE DONE 0 2f

XDUT VDD START CLEAR DONE 0 thorac_delay

.control
save v(start) v(done)
tran 1n 10u 0 1n uic
meas tran t_low trig v(start) val=0.275 rise=1 targ v(done) val=0.275 rise=1
set low = "$&t_low"
alterparam supply=1.98
reset
tran 0.1n 2u 0 0.1n uic
meas tran t_high trig v(start) val=0.99 rise=1 targ v(done) val=0.99 rise=1
let t_low_ns = $low * 1e9
let t_high_ns = t_high * 1e9
let ratio = $low / t_high
echo "t_low_ns = $&t_low_ns"
echo "t_high_ns = $&t_high_ns"
echo "ratio = $&ratio"
.endc
.end
