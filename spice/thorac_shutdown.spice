* Thorac shutdown detector
.subckt thorac_shutdown VDD SHDN VSS

* SHDN is the sense node itself. Below V_sd the stack is off and the resistor
* holds SHDN at VDD, on a falling and on a rising supply, so the brown-out
* reaches the logic's nfets with no pfet stage that could stall at sf.

* pull-up: about 8 MOhm, 0.22 uA at 1.8 V
XR1 VDD SHDN VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1100

* comparison stack, gates on the supply
* Two lvt 1.5/0.5 in series set V_sd and halve its mismatch against one device.
* 1.5 um, not 0.42, puts V_sd 80 mV or more under the trip at ff_hot, where
* both are lowest (0.42 um left 46 mV), and keeps V_sd over 0.30 V there.
XMS SHDN VDD SHDN_N1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS2 SHDN_N1 VDD SHDN_N2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* stack cut, near five times the stack's width so that it barely moves V_sd
XMK SHDN_N2 LAG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58

* step kick
* LAG follows VDD through 4 MOhm into 50 fF, so it trails a fast step by about
* 200 ns and a 1 kHz half-cycle by a few mV. While it trails, the stack is cut
* and the pfet holds SHDN at VDD. An inverter on a coupled node did this
* before, but its pfet lost to the nfet's leakage at sf near 0.4 V and cut the
* stack on a slow rise.
XRK VDD LAG VSS sky130_fd_pr__res_xhigh_po w=0.35 l=590
* bottom plate on VSS
XCK LAG VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMP SHDN LAG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
CW1 SHDN_N1 VSS 0.5f
CW2 SHDN_N2 VSS 0.5f
CW3 LAG VSS 1f
CW4 SHDN VSS 2f
.ends thorac_shutdown
