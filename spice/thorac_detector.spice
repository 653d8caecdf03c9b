* Thorac NMOS-threshold supply detector
.subckt thorac_detector VDD VGATE TRIG_N VSS

* sensing rail, held at VSS while VGATE is high
* 1 um pfet so the rail follows a fast supply step; minimum nfet, which only holds it at VSS
XMRP RAIL VGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN RAIL VGATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sensing device: minimum size, its threshold sets the trip
XMS MIRIN RAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 2:1 mirror, two input units against one output unit
* The units are long lvt devices. At 1.98 V they limit the branch to about
* 30 uA, and near the trip the low threshold keeps the sensing device in
* saturation. A long standard pfet raises the trip by 0.3 V or more.
XMM1 MIRIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMM2 MIRIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMM3 LOAD MIRIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* diode load, 27 times the sensing area for matching
* Weak on purpose, so LOAD rides up to about 1.4 V at 1.98 V and turns the
* inverter's pfet nearly off there.
XML LOAD LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* skewed inverter
* lvt pfet, 4.7 times the sensing area. It carries nanoamps at the trip, where
* LOAD leaves it under 0.1 V of drive, and about 9 uA at 1.98 V, ff_hot.
* 0.7/0.42 puts the trip at 0.50 V tt, 0.58 V ss_cold and 0.49 to 0.52 V ff_hot.
* Keep the ff_hot trip under the release of SHDN on a 1 kHz rise. With 0.7/0.38
* it reached 0.56 V at 70 C and a burst enabled without a reset.
XMIP TRIG_A LOAD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.42 ad=0.203 as=0.203 pd=1.98 ps=1.98
* minimum nfet, the weakest of the kit's nfets near its threshold
XMIN TRIG_A LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer, so the first inverter drives one minimum gate
* lvt nfets keep TRIG_N high below 0.3 V
XMBP1 TRIG_B TRIG_A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN1 TRIG_B TRIG_A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP2 TRIG_N TRIG_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN2 TRIG_N TRIG_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends thorac_detector
