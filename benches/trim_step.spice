* Thorac detector trim step: DC trip with TRIM high minus TRIM low
.include spice/thorac_detector.spice

* 0.1 mV/us through both trips, as on the trip bench
VSUP SUPPLY 0 PWL(0 0 10u 0.2 7.01m 0.9)
RSUP SUPPLY VDD 10

* VGATE low, as in INITIAL
VGATE GATE_S 0 0
RGATE GATE_S VGATE 1k

* TRIM tied in metal, one detector to each rail
CTRIG_LOW TRIG_N_LOW 0 2f
CTRIG_HIGH TRIG_N_HIGH 0 2f
XLOW VDD VGATE TRIG_N_LOW 0 0 thorac_detector
XHIGH VDD VGATE TRIG_N_HIGH 0 VDD thorac_detector

BLOW MARGIN_LOW 0 V = v(trig_n_low) - 0.5 * v(vdd)
BHIGH MARGIN_HIGH 0 V = v(trig_n_high) - 0.5 * v(vdd)

.control
save v(vdd) v(margin_low) v(margin_high)
tran 1u 7.01m 0 1u uic
meas tran trip_low_v find v(vdd) when v(margin_low)=0 fall=1 from=20u
meas tran trip_high_v find v(vdd) when v(margin_high)=0 fall=1 from=20u
let step = trip_high_v - trip_low_v
echo "step_v = $&step"
.endc
.end
