* Thorac shutdown detector
.subckt thorac_shutdown VDD SHDN VSS

* SHDN is the sense node itself. Below V_sd the stack is off and the resistor
* holds SHDN at VDD, on a falling and on a rising supply, so the brown-out
* reaches the logic's nfets with no pfet stage that could stall at sf.

* pull-up: about 8 MOhm, 0.22 uA at 1.8 V
XR1 VDD SHDN VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1100

* comparison stack, gates on the supply
* Two lvt devices in series halve V_sd's mismatch against one. Alone they set
* the release on a rising supply; 0.6/1.5 is weak enough to put it 26 to 37 mV
* over the falling V_sd, which the stack and the feedback device set together.
XMS SHDN VDD SHDN_N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMS2 SHDN_N1 VDD SHDN_N2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
* stack cut, wide so that it barely moves V_sd
XMK SHDN_N2 LAG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58

* hysteresis
* While SHDN is low, FB sits at VDD and the feedback device adds to the stack,
* so the supply must fall further before SHDN rises. Once SHDN rises, the 16/0.5
* device pulls FB down against its own resistor and the feedback lets go, which
* regenerates. FB is decided by an nfet against a resistor, as SHDN is, because
* an inverter there set a pfet against an nfet near 0.4 V. In NORMAL the 16/0.5
* device is off and the resistor carries no current. The feedback device goes
* through the stack cut, so the step kick cuts it too.
XMF SHDN FB SHDN_N2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRF VDD FB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1100
XMFB FB SHDN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* step kick
* LAG follows VDD through 8 MOhm into 50 fF, so it trails a fast step by about
* 0.4 us and a 1 kHz half-cycle by about 4 mV. 4 MOhm closed the window halfway
* up a 0.5 us recovery from a dip, before SHDN had cleared the latch, and
* 10 MOhm took the enable after a 1.98 V step at ss, 70 C to 0.97 us. While
* LAG trails, the stack is cut and the pfet holds SHDN at VDD. An inverter on a
* coupled node did this before, but its pfet lost to the nfet's leakage at sf
* near 0.4 V and cut the stack on a slow rise.
XRK VDD LAG VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1180
* bottom plate on VSS
XCK LAG VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMP SHDN LAG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends thorac_shutdown
