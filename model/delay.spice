* Thorac model characterisation: enable delay against the supply
.include header.spice
.include cells.spice

.param supply=0.55
VDD VDD 0 {supply}

* START and CLEAR as the logic drives them, 1 ns edges through 1 kOhm
VSTART START_S 0 PULSE(0 {supply} 1u 1n 1n 100u 200u)
VCLEAR CLEAR_S 0 PULSE({supply} 0 1u 1n 1n 100u 200u)
RSTART START_S START 1k
RCLEAR CLEAR_S CLEAR 1k

* DONE drives one NAND input
CDONE DONE 0 2f

XDUT VDD START CLEAR DONE 0 thorac_delay

.control
save v(start) v(done)
let index = 0

* slow supplies
foreach level 0.4 0.45 0.5 0.55
  alterparam supply=$level
  reset
  tran 20n 100u 0 20n uic
  let half = $level / 2
  meas tran td trig v(start) val=half rise=1 targ v(done) val=half rise=1
  echo "delay_$&index = $level $&td"
  let index = index + 1
end

* fast supplies
foreach level 0.6 0.7 0.8 1.0 1.3 1.98
  alterparam supply=$level
  reset
  tran 1n 10u 0 1n uic
  let half = $level / 2
  meas tran td trig v(start) val=half rise=1 targ v(done) val=half rise=1
  echo "delay_$&index = $level $&td"
  let index = index + 1
end
.endc
.end
