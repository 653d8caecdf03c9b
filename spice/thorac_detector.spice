* Thorac NMOS-threshold supply detector
.subckt thorac_detector VDD VGATE TRIG_N VSS

* sensing rail, held at VSS while VGATE is high
* 1 um pfet so the rail follows a fast supply step; minimum nfet, which only holds it at VSS
XMRP RAIL VGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN RAIL VGATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sensing device: minimum size, its threshold sets the trip
XMS MIRIN RAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 2:1 mirror, two input units against one output unit
* short and wide so the sensing device, not the mirror, limits the current
XMM1 MIRIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMM2 MIRIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMM3 LOAD MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode load, 36 times the sensing area for matching
* 2.3/1 puts the trip at 0.50 V tt, 0.62 V ss_cold and 0.43 V ff_hot
XML LOAD LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=1 ad=0.667 as=0.667 pd=5.18 ps=5.18

* output inverter, minimum on both sides
* An lvt nfet here would answer faster near the trip, but it needs a diode
* load so strong that LOAD falls under this inverter's threshold above 1.5 V
* at ss_cold and 70 C, and the detector lets go during a reset.
XMIP TRIG_A LOAD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN TRIG_A LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer, so the slow first inverter drives one minimum gate
XMBP1 TRIG_B TRIG_A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN1 TRIG_B TRIG_A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP2 TRIG_N TRIG_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN2 TRIG_N TRIG_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
CW1 RAIL VSS 1f
CW2 MIRIN VSS 1f
CW3 LOAD VSS 1f
CW4 TRIG_A VSS 0.5f
CW5 TRIG_B VSS 0.5f
CW6 TRIG_N VSS 1f
.ends thorac_detector
