* Thorac power-on reset and brown-out macro, top level
.subckt thorac_por AC_P AC_N VDD VSS RST EN TRIM
XRECT AC_P AC_N VDD VSS thorac_rectifier
XDET VDD VGATE TRIG_N VSS TRIM thorac_detector
XDLY VDD START CLEAR DONE VSS thorac_delay
XSHD VDD SHDN VSS thorac_shutdown
XLOG VDD TRIG_N DONE SHDN RST EN VGATE START CLEAR VSS thorac_logic

* estimated wire loads between blocks
CW1 TRIG_N VSS 2f
CW2 VGATE VSS 3f
CW3 START VSS 2f
CW4 CLEAR VSS 2f
CW5 DONE VSS 2f
CW6 SHDN VSS 2f
.ends thorac_por
