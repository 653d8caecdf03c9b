* Thorac cross-coupled full-wave rectifier with reverse blocking
.subckt thorac_rectifier AC_P AC_N VDD VSS

* low side, gates cross-coupled
* lvt and wide: the pair must conduct from a 0.3 V swing at start-up
XMN1 AC_P AC_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2 AC_N AC_P VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* high side into the raw node RAW, wells on RAW
* twice the nfet width for the lower hole mobility
XMP1 AC_P AC_N RAW RAW sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2 AC_N AC_P RAW RAW sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Blocking switch from RAW to VDD, well on VDD. Without it the pair above
* conducts from a charged VDD back into the harvester whenever the harvester's
* voltage is below VDD. Its gate rests low, so it conducts at start-up.
* lvt for 0.1 V drop at 100 uA; long channel for 0.3 nA off
XMB RAW BLOCK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Common-gate comparator, RAW against VDD. BLOCK rises to VDD once RAW falls
* below VDD. Each branch draws about 0.1 uA at 1.8 V.
* matched pair, 1/1 for matching
XMC1 REF REF RAW RAW sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2 BLOCK REF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 16 MOhm each
XRC1 REF VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2350
XRC2 BLOCK VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2350

* estimated wire loads
CW1 AC_P VSS 5f
CW2 AC_N VSS 5f
CW3 RAW VSS 5f
CW4 REF VSS 2f
CW5 BLOCK VSS 2f
.ends thorac_rectifier
