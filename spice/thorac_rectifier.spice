* Thorac cross-coupled full-wave rectifier
.subckt thorac_rectifier AC_P AC_N VDD VSS

* low side, gates cross-coupled
* lvt and wide: the pair must conduct from a 0.3 V swing at start-up
XMN1 AC_P AC_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2 AC_N AC_P VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* high side, wells at VDD
* twice the nfet width for the lower hole mobility: 0.15 V drop at 100 uA
XMP1 AC_P AC_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2 AC_N AC_P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* estimated wire loads
CW1 AC_P VSS 5f
CW2 AC_N VSS 5f
.ends thorac_rectifier
