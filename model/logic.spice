* Thorac model characterisation: logic delays on the turn-on path
.include header.spice
.include cells.spice

.param supply=0.55
VDD VDD 0 {supply}

* TRIG_N falls at 1 us and DONE rises at {edge} with SHDN low; 1 ns edges through 1 kOhm
.param edge=100u
VTRIG TRIG_S 0 PWL(0 {supply} 1u {supply} 1.001u 0)
VDONE DONE_S 0 PWL(0 0 {edge} 0 {edge + 1n} {supply})
VSHDN SHDN_S 0 0
RTRIG TRIG_S TRIG_N 1k
RDONE DONE_S DONE 1k
RSHDN SHDN_S SHDN 1k

* outputs loaded as in the macro
CRST RST 0 100f
CEN EN 0 100f
CSTART START 0 60f
CCLEAR CLEAR 0 10f

XDUT VDD TRIG_N DONE SHDN RST EN VGATE START CLEAR 0 thorac_logic

.control
save v(trig_n) v(done) v(rst) v(en)
let index = 0

* slow supplies
* EN takes over 100 us to follow DONE at 0.4 V at ss_cold, so each run may go
* on 300 us past it, and stops once EN is over 0.9 of the supply
foreach level 0.4 0.45 0.5 0.55
  alterparam supply=$level
  alterparam edge=100u
  reset
  let high = 0.9 * $level
  stop when v(en) > $&high
  tran 20n 400u 0 20n uic
  let half = $level / 2
  meas tran t_rst trig v(trig_n) val=half fall=1 targ v(rst) val=half rise=1
  meas tran t_en trig v(done) val=half rise=1 targ v(en) val=half rise=1
  echo "logic_$&index = $level $&t_rst $&t_en"
  let index = index + 1
end

* fast supplies
foreach level 0.6 0.7 0.8 1.0 1.3 1.98
  alterparam supply=$level
  alterparam edge=10u
  reset
  tran 1n 20u 0 1n uic
  let half = $level / 2
  meas tran t_rst trig v(trig_n) val=half fall=1 targ v(rst) val=half rise=1
  meas tran t_en trig v(done) val=half rise=1 targ v(en) val=half rise=1
  echo "logic_$&index = $level $&t_rst $&t_en"
  let index = index + 1
end
.endc
.end
