* Thorac enable delay
.subckt thorac_delay VDD START CLEAR DONE VSS

* switch drive, minimum pfet
XMIP START_B START VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nfet sized for the switch's 60 fF gate
XMIN START_B START VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* charging switch
* lvt so it still passes 1 uA at 0.5 V; the long channel keeps its leakage
* near 0.1 nA, under what the clear device sinks at 0.3 V
XMSW TOP START_B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* timing resistor, about 300 kOhm
XR1 TOP RAMP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=44

* timing capacitor, about 200 fF; bottom plate on VSS
XC1 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* discharge, 2 um to beat the switch's leakage down to 0.25 V
XMCL RAMP CLEAR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense inverters
* At 0.55 V and ss_cold the minimum sense devices took 1.3 us, far longer than
* the RC. RAMP_B's nfet is 0.5 um long, where the lvt nfet's reverse
* short-channel effect gives several times the current, and DONE rises
* through an lvt pfet 1 um long, whose leakage stays near 2 nA at ff_hot.
XMP1 RAMP_B RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 RAMP_B RAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 DONE RAMP_B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DONE's pull-down is 0.84/0.5 for the same reason. At fs_hot and 0.4 V a
* 0.42/0.15 device passed 1.5 nA against the pfet's 6.5 nA of leakage, and
* DONE stood high with START low; 0.84/0.5 passes 27 nA there.
XMN2 DONE RAMP_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* power-up bias: RAMP_B leans high and DONE low on a fast supply step
* about 8 fF each, a few times the node's own capacitance
XCPU1 VDD RAMP_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCPU2 VSS DONE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends thorac_delay
