* Thorac model characterisation: time from a supply drop under V_sd to the EN fall
.include header.spice
.include cells.spice

* up to 0.9 V in 10 us, held to 100 us, down to {knee} over {drop}, then to
* {low} over {fall}
.param knee=0.6 drop=300u low=0.2 fall=4m
VSUP SUPPLY 0 PWL(0 0 10u 0.9 100u 0.9 {100u + drop} {knee} {100u + drop + fall} {low} 1 {low})
RSUP SUPPLY VDD 10

XDUT VDD SHDN 0 thorac_shutdown

* the logic goes through a reset into NORMAL while the supply is held
BTRIG TRIG_S 0 V = (time > 20u && time < 50u) ? 0 : v(vdd)
BDONE DONE_S 0 V = (time > 30u && time < 60u) ? v(vdd) : 0
RTRIG TRIG_S TRIG_N 1k
RDONE DONE_S DONE 1k
XLOGIC VDD TRIG_N DONE SHDN RST EN VGATE START CLEAR 0 thorac_logic
CRST RST 0 100f
CEN EN 0 100f

BEN EN_MARGIN 0 V = v(en) - 0.5 * v(vdd)

.control
save v(vdd) v(en_margin)
let index = 0

* V_sd at the EN fall, 0.1 mV/us from 0.6 V down. The run stops at the EN
* fall, and runs to 0.2 V without one.
stop when time > 400u when v(en_margin) < 0
tran 20n 4.5m 0 20n uic
meas tran vsd_dc find v(vdd) when v(en_margin)=0 fall=1 from=100u
set threshold = "$&vsd_dc"

* drops in 1 us to each depth under V_sd; EN may stay high after a deep drop,
* where t_fall then fails and en_end is positive. Each run stops once EN is
* well down, and en_end is its last sample.
foreach depth 0.005 0.01 0.02 0.04 0.06 0.08 0.12 0.16 0.2
  let level = $threshold - $depth
  alterparam knee = $&level
  alterparam drop = 1u
  alterparam low = $&level
  alterparam fall = 0.5
  reset
  stop when time > 100u when v(en_margin) < -0.05
  tran 20n 200u 0 20n uic
  let en_end = v(en_margin)[length(v(en_margin)) - 1]
  meas tran t_fall trig v(vdd) val=$threshold fall=1 targ v(en_margin) val=0 fall=1
  echo "brownout_$&index = $depth $&t_fall $&en_end"
  let index = index + 1
end
.endc
.end
