* Thorac power-on reset and brown-out macro, top level
.subckt thorac_por AC_P AC_N VDD VSS RST EN TRIM
XRECT AC_P AC_N VDD VSS thorac_rectifier
XDET VDD VGATE TRIG_N VSS TRIM thorac_detector
XDLY VDD START CLEAR DONE VSS thorac_delay
XSHD VDD SHDN VSS thorac_shutdown
XLOG VDD TRIG_N DONE SHDN RST EN VGATE START CLEAR VSS thorac_logic

* estimated wire loads between blocks, raised to the wiring capacitance of
* the top cell's extraction (net total less the blocks' own), rounded up
CW1 TRIG_N VSS 22.5f
CW2 VGATE VSS 5f
CW3 START VSS 17f
CW4 CLEAR VSS 14.5f
CW5 DONE VSS 19f
CW6 SHDN VSS 9.5f
.ends thorac_por
