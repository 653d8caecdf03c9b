* Thorac shutdown detector
.subckt thorac_shutdown VDD SHDN VSS

* pull-up: about 8 MOhm, 0.22 uA at 1.8 V
XR1 VDD SENSE VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1100

* comparison device, gate on the supply
* lvt 0.42/0.5 puts V_sd at 0.41 V tt, 0.47 V ss_cold and 0.33 V ff_hot
XMS SENSE VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* two inverters square up the slow sense node
XMP1 SENSE_B SENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1 SENSE_B SENSE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 SHDN SENSE_B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 SHDN SENSE_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
CW1 SENSE VSS 2f
CW2 SENSE_B VSS 1f
CW3 SHDN VSS 1f
.ends thorac_shutdown
