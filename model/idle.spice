* Thorac model characterisation: supply current of each block in NORMAL
.include header.spice
.include cells.spice

* one supply a block at {vdd}, ramped over 10 us
VRECT VRECT 0 PWL(0 0 10u {vdd})
VDET VDET 0 PWL(0 0 10u {vdd})
VDLY VDLY 0 PWL(0 0 10u {vdd})
VSHD VSHD 0 PWL(0 0 10u {vdd})
VLOG VLOG 0 PWL(0 0 10u {vdd})

* harvester at DC through 1 kOhm, as the supply that it holds
VIN SOURCE AC_N PWL(0 0 10u {vdd})
RIN SOURCE AC_P 1k
RDCN AC_N 0 1G
XRECT AC_P AC_N VRECT 0 thorac_rectifier

* sensing rail off
XDET VDET VDET TRIG_N 0 0 thorac_detector
CTRIG TRIG_N 0 2f

* capacitor held empty
XDLY VDLY 0 VDLY DONE 0 thorac_delay
CDONE DONE 0 2f

XSHD VSHD SHDN 0 thorac_shutdown
CSHDN SHDN 0 4f

* logic taken through a reset into NORMAL: TRIG_N low 20 to 40 us, DONE high 30 to 50 us
VTRIG TRIG_S 0 PWL(0 0 10u {vdd} 20u {vdd} 20.01u 0 40u 0 40.01u {vdd})
VDONE DONE_S 0 PWL(0 0 30u 0 30.01u {vdd} 50u {vdd} 50.01u 0)
RTRIG TRIG_S LTRIG 1k
RDONE DONE_S LDONE 1k
XLOG VLOG LTRIG LDONE 0 RST EN VGATE START CLEAR 0 thorac_logic
CRST RST 0 100f
CEN EN 0 100f

* detector with the sensing rail on, at two supplies
VSEN1 VSEN1 0 PWL(0 0 10u 0.55)
VSEN2 VSEN2 0 PWL(0 0 10u 1.98)
XSEN1 VSEN1 0 TRIG1 0 0 thorac_detector
XSEN2 VSEN2 0 TRIG2 0 0 thorac_detector
CTRIG1 TRIG1 0 2f
CTRIG2 TRIG2 0 2f

.control
save i(vin) i(vrect) i(vdet) i(vdly) i(vshd) i(vlog) i(vsen1) i(vsen2) v(en)
tran 20n 200u 0 20n uic
meas tran en_end find v(en) at=200u
meas tran i_rect avg i(vrect) from=150u to=200u
meas tran i_input avg i(vin) from=150u to=200u
meas tran i_det avg i(vdet) from=150u to=200u
meas tran i_dly avg i(vdly) from=150u to=200u
meas tran i_shd avg i(vshd) from=150u to=200u
meas tran i_log avg i(vlog) from=150u to=200u
meas tran i_sense_low avg i(vsen1) from=150u to=200u
meas tran i_sense_high avg i(vsen2) from=150u to=200u
.endc
.end
