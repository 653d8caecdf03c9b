* Thorac shutdown detector
.subckt thorac_shutdown VDD SHDN VSS

* pull-up: about 8 MOhm, 0.22 uA at 1.8 V
XR1 VDD SENSE VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1100

* comparison device, gate on the supply
* Two lvt 0.42/0.5 in series put V_sd at 0.44 V tt, 0.50 V ss_cold and 0.35 V
* ff_hot, 30 mV over a single device, so the brown-out path has more gate drive
* at ss_cold. The stack also halves the mismatch of V_sd.
XMS SENSE VDD SENSE_N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 SENSE_N1 VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense inverter, skewed low
* SENSE rises only part way while the comparison device is in weak inversion.
* The pfet is 1 um so that SENSE_B, and with it the release of SHDN, follows a
* rising supply; a 0.42/0.5 pfet held SHDN to 0.59 V at tt, over the trip.
XMP1 SENSE_B SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Half a micron long: the lvt nfet's reverse short-channel effect gives seven
* times the current of a 0.15 um device at 0.4 V, ss and 0 C.
XMN1 SENSE_B SENSE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Step kick. The pull-up above is far too slow to raise SENSE on a fast supply
* step, so a coupling capacitor raises KICK instead and SHDN stays high for a
* few hundred ns. A 1 kHz half-cycle lifts KICK by only a few mV.
* 50 fF against about 4 MOhm, 200 ns
* bottom plate on VDD, away from the high-impedance node
XCK KICK VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRK KICK VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=590
XMP2 KICK_B KICK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 KICK_B KICK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SHDN while the supply is low or just stepped
* SHDN must rise within a few us of V_sd on a collapsing supply, where a
* standard pfet has 0.4 V of gate drive and passes under 1 nA/um at ss_cold.
* The lvt pfets pass about 5 nA/um there, and 1 um long keeps their leakage
* near 2 nA/um at ff_hot.
XMP3 SHDN SENSE_B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 SHDN KICK_B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two nfets in series, twice the width
XMN3 SHDN SENSE_B SHDN_N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4 SHDN_N1 KICK_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* estimated wire loads
CW1 SENSE VSS 2f
CW2 SENSE_B VSS 1f
CW3 KICK VSS 1f
CW4 KICK_B VSS 1f
CW5 SHDN_N1 VSS 0.5f
CW6 SHDN VSS 1f
.ends thorac_shutdown
