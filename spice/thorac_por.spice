* Thorac power-on reset and brown-out macro, top level
.subckt thorac_por AC_P AC_N VDD VSS RST EN TRIM
XRECT AC_P AC_N VDD VSS thorac_rectifier
XDET VDD VGATE TRIG_N VSS TRIM thorac_detector
XDLY VDD START CLEAR DONE VSS thorac_delay
XSHD VDD SHDN VSS thorac_shutdown
XLOG VDD TRIG_N DONE SHDN RST EN VGATE START CLEAR VSS thorac_logic

* estimated wire loads between blocks: the larger of the first estimates
* (2 fF, VGATE 3 fF) and the top cell's extracted wiring (net total less
* the blocks' own), rounded up to 0.5 fF
CW1 TRIG_N VSS 5f
CW2 VGATE VSS 13.5f
CW3 START VSS 4.5f
CW4 CLEAR VSS 4f
CW5 DONE VSS 4.5f
CW6 SHDN VSS 7f
.ends thorac_por
