* Thorac NMOS-threshold supply detector
.subckt thorac_detector VDD VGATE TRIG_N VSS TRIM

* sensing rail, held at VSS while VGATE is high
* 1 um pfet so the rail follows a fast supply step; minimum nfet, which only holds it at VSS
XMRP RAIL VGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN RAIL VGATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sensing device: minimum size, its threshold sets the trip
XMS MIRIN RAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 2:1 mirror, two input units against one output unit
* Half the sensing current pulls TRIG_A up. The units are long lvt devices,
* which limit the branch to about 40 uA at 1.98 V. At the sf corners they
* also set the floor of the trip: the pair needs about 0.55 V to pass the
* trip current there, so the sensing device drops into triode and the trip
* becomes the pfet pair against the resistor, 0.60 V at sf_cold.
XMM1 MIRIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMM2 MIRIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMM3 TRIG_A MIRIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference current, about 2.6 MOhm into the diode load
* At the trip it carries about 80 nA, and VDD minus REF is near 0.2 V.
XR1 VDD REF1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XR2 REF1 REF2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XR3 REF2 REF3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XR4 REF3 REF4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XR5 REF4 REF5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XR6 REF5 REF6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XR7 REF6 REF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50

* reference switch, on the rail, so the branch is off while enabled
* Wide enough to drop under 2 mV at the trip, so the copy sees the diode's gate drive.
XMG REFS RAIL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode load, 20 units
* The unit is 4.8 times the sensing area. Half a micron long: the lvt nfet's
* reverse short-channel effect makes it the strongest length, which keeps
* TRIG_A low down to 0.25 V at fs, where the mirror's output leaks.
XMD1 REF REF REFS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMD2 REF REF REFS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMD3 REF REF REFS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMD4 REF REF REFS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMD5 REF REF REFS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMD6 REF REF REFS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMD7 REF REF REFS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMD8 REF REF REFS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMD9 REF REF REFS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMD10 REF REF REFS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMD11 REF REF REFS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMD12 REF REF REFS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMD13 REF REF REFS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMD14 REF REF REFS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMD15 REF REF REFS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMD16 REF REF REFS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMD17 REF REF REFS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMD18 REF REF REFS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMD19 REF REF REFS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMD20 REF REF REFS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* pull-down of TRIG_A, one unit: a twentieth of the reference current
* While the rail is off REF rises to VDD, so this unit also holds TRIG_A low.
XMC TRIG_A REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* trim: five more copy units, switched in beside the first by TRIM
* Six units in place of one raise the trip by about 90 mV at tt. Seven
* extra units overshot the step at sf_cold, where the mirror pair sets the trip.
XMT1 TRIM_D REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMT2 TRIM_D REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMT3 TRIM_D REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMT4 TRIM_D REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMT5 TRIM_D REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
* the switch drops a few mV at the trip current
XMTS TRIG_A TRIM TRIM_D VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRIG_A held low while enabled
XMH TRIG_A VGATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* three inverters to TRIG_N
* The first two take lvt nfets so that they still switch at 0.4 V at fs. The
* last takes a standard nfet, whose lower leakage keeps TRIG_N high at 0.2 V at sf.
* Its pfet is 1 um so that TRIG_N keeps up with the supply at power-up behind
* the top cell's wiring. At 0.42 um TRIG_N was 0.13 V at a 0.51 V supply at
* sf_cold, and RST gave an early pulse that ended long before EN.
XMBP1 TRIG_B TRIG_A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN1 TRIG_B TRIG_A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP2 TRIG_C TRIG_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN2 TRIG_C TRIG_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP3 TRIG_N TRIG_C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN3 TRIG_N TRIG_C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends thorac_detector
