* Thorac on short deep supply dips with fast recoveries
.include spice/thorac_por.spice

* Largest time step 5 ns. At 20 ns a recovery at sf_cold read an enable with
* no reset that was gone at 5 and 2 ns: the latch flipped within one step
* while SHDN fell from 1.1 to 0.5 V after the kick.
.param max_step=5n
.csparam tmax={max_step}

* supply
* Up to {vdd} in 20 us and held until 60 us for the first enable, then four
* dips to 0.15 V that stay 2, 5, 10 and 20 us at the floor, with 0.5 us
* edges. Each is followed by 30 us at {vdd} for a reset and a fresh enable.
.param low=0.15 edge=0.5u hold=30u
.param width1=2u width2=5u width3=10u width4=20u
.param start1=60u
.param start2={start1 + 2 * edge + width1 + hold}
.param start3={start2 + 2 * edge + width2 + hold}
.param start4={start3 + 2 * edge + width3 + hold}
.param stop={start4 + 2 * edge + width4 + hold}
.csparam stop={stop}
VSUP SUPPLY 0 PWL(0 0 20u {vdd}
+ {start1} {vdd} {start1 + edge} {low} {start1 + edge + width1} {low} {start1 + 2 * edge + width1} {vdd}
+ {start2} {vdd} {start2 + edge} {low} {start2 + edge + width2} {low} {start2 + 2 * edge + width2} {vdd}
+ {start3} {vdd} {start3 + edge} {low} {start3 + edge + width3} {low} {start3 + 2 * edge + width3} {vdd}
+ {start4} {vdd} {start4 + edge} {low} {start4 + edge + width4} {low} {start4 + 2 * edge + width4} {vdd})
RSUP SUPPLY VDD 10
CST VDD 0 1n

* harvester pins at rest
RAP AC_P 0 1k
RAN AC_N 0 1k

CRST RST 0 100f
CEN EN 0 100f

XDUT AC_P AC_N VDD 0 RST EN 0 thorac_por

.control
save v(vdd) v(rst) v(en)
tran 20n $&stop 0 $&tmax uic
wrdata fastdip.txt v(vdd) v(rst) v(en)
.endc
.end
