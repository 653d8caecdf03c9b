* Thorac state logic alone: power-up, reset, then enable on DONE
.include spice/thorac_logic.spice

* supply step, 10 ns edge through 10 Ohm
VSTEP SUPPLY 0 PWL(0 0 100n 0 110n {vdd})
RSTEP SUPPLY VDD 10

* detector tripped and shutdown idle from the start
RTRIG TRIG_N 0 1k
RSHDN SHDN 0 1k

* DONE rises 500 ns after the step, well after RST and START have settled
VDONE DONE 0 PWL(0 0 600n 0 610n {vdd})

* the pins' loads, as in the macro's benches; START drives the delay's switch
CRST RST 0 100f
CEN EN 0 100f
CSTART START 0 60f

XDUT VDD TRIG_N DONE SHDN RST EN VGATE START CLEAR 0 thorac_logic

.control
save v(supply) v(rst) v(en) v(start)
tran 0.1n 1.2u 0 0.1n uic
let half = 0.5 * vecmax(v(supply))
meas tran t_rst_up when v(rst)=$&half rise=1
meas tran t_start_up when v(start)=$&half rise=1
meas tran t_en_up when v(en)=$&half rise=1
meas tran t_rst_down when v(rst)=$&half fall=1
meas tran en_early max v(en) from=110n to=590n
let overlap_ns = (t_rst_down - t_en_up) * 1e9
let enable_ns = (t_en_up - 600n) * 1e9
let reset_ns = (t_rst_down - t_rst_up) * 1e9
let start_ns = (t_start_up - 100n) * 1e9
echo "overlap_ns = $&overlap_ns"
echo "enable_ns = $&enable_ns"
echo "reset_ns = $&reset_ns"
echo "start_ns = $&start_ns"
echo "en_early_v = $&en_early"
.endc
.end
