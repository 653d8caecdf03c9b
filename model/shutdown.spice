* Thorac model characterisation: shutdown release and threshold against the slope
.include header.spice
.include cells.spice

* up from zero to 0.9 V at {slope} V/s, held 100 us, then down to 0.2 V at the same slope
.param slope=10k
VSUP SUPPLY 0 PWL(0 0 {0.9/slope} 0.9 {0.9/slope + 100u} 0.9 {1.6/slope + 100u} 0.2)
RSUP SUPPLY VDD 10

* SHDN drives the latch, the EN gate and the delay control
CSHDN SHDN 0 4f

XDUT VDD SHDN 0 thorac_shutdown

BHALF MARGIN 0 V = v(shdn) - 0.5 * v(vdd)

.control
save v(vdd) v(margin)
tran 0.1u 260u 0 0.1u uic
meas tran release_fast find v(vdd) when v(margin)=0 fall=1 from=20u
meas tran vsd_fast find v(vdd) when v(margin)=0 rise=1 from=190u
alterparam slope=1k
reset
tran 1u 1.7m 0 1u uic
meas tran release_medium find v(vdd) when v(margin)=0 fall=1 from=200u
meas tran vsd_medium find v(vdd) when v(margin)=0 rise=1 from=1m
alterparam slope=100
reset
tran 5u 16.1m 0 5u uic
meas tran release_slow find v(vdd) when v(margin)=0 fall=1 from=2m
meas tran vsd_slow find v(vdd) when v(margin)=0 rise=1 from=9.1m
.endc
.end
