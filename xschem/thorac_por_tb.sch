v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {thorac_por.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -100 -20 0 0 {name=l1 lab=AC_P}
C {lab_pin.sym} -100 0 0 0 {name=l2 lab=AC_N}
C {lab_pin.sym} -100 40 0 0 {name=l3 lab=0}
C {lab_pin.sym} 0 -80 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 0 80 0 0 {name=l5 lab=0}
C {lab_pin.sym} 100 -20 0 1 {name=l6 lab=RST}
C {lab_pin.sym} 100 0 0 1 {name=l7 lab=EN}
C {vsource.sym} -300 0 0 0 {name=VSTEP value="PWL(0 0 100n 0 110n 1.8)"}
C {lab_pin.sym} -300 -30 0 0 {name=l8 lab=SUPPLY}
C {lab_pin.sym} -300 30 0 0 {name=l9 lab=0}
C {res.sym} -220 0 0 0 {name=RSTEP value=10}
C {lab_pin.sym} -220 -30 0 0 {name=l10 lab=SUPPLY}
C {lab_pin.sym} -220 30 0 0 {name=l11 lab=VDD}
C {res.sym} -160 -60 0 0 {name=RAP value=1k}
C {lab_pin.sym} -160 -90 0 0 {name=l12 lab=AC_P}
C {lab_pin.sym} -160 -30 0 0 {name=l13 lab=0}
C {res.sym} -160 60 0 0 {name=RAN value=1k}
C {lab_pin.sym} -160 30 0 0 {name=l14 lab=AC_N}
C {lab_pin.sym} -160 90 0 0 {name=l15 lab=0}
C {capa.sym} 160 40 0 0 {name=CRST value=100f}
C {lab_pin.sym} 160 10 0 0 {name=l16 lab=RST}
C {lab_pin.sym} 160 70 0 0 {name=l17 lab=0}
C {capa.sym} 220 40 0 0 {name=CEN value=100f}
C {lab_pin.sym} 220 10 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 220 70 0 0 {name=l19 lab=0}
C {code_shown.sym} -300 150 0 0 {name=sim only_toplevel=false value="
.include spice/thorac_rectifier.spice
.include spice/thorac_detector.spice
.include spice/thorac_delay.spice
.include spice/thorac_shutdown.spice
.include spice/thorac_logic.spice
.include spice/thorac_por.spice
.control
tran 0.1n 1.5u 0 0.1n uic
meas tran rst_rise when v(rst)=0.9 rise=1
meas tran en_rise when v(en)=0.9 rise=1
.endc
"}
