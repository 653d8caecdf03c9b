* Thorac cross-coupled full-wave rectifier with reverse blocking
.subckt thorac_rectifier AC_P AC_N VDD VSS

* low side, gates cross-coupled
* lvt for a 0.3 V swing at start-up. At 0.35 um the lvt nfet leaks a hundredth
* of a 0.15 um device at 70 C and passes more current at 0.5 V.
XMN1 AC_P AC_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2 AC_N AC_P VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* high side into the raw node RAW, wells on RAW
* The off device sees the whole supply. A 20/0.35 lvt pfet leaked 5.8 uA there
* at fs_hot; 1 um long leaks 89 nA and still conducts from 0.5 V at start-up.
XMP1 AC_P AC_N RAW RAW sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2 AC_N AC_P RAW RAW sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Blocking switch from RAW to VDD, well on VDD. Without it the pair above
* conducts from a charged VDD back into the harvester whenever the harvester's
* voltage is below VDD. Its gate rests low, so it conducts at start-up.
* lvt for the drop at 100 uA; long channel for 0.3 nA off
XMB RAW BLOCK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Comparator, RAW against VDD. The bias is taken from RAW, so with the
* harvester at rest no current flows and MC2 holds BLOCK at VDD. While the
* harvester conducts, MC1 carries about 17 nA (tt) into the nfet mirror, and
* BLOCK falls when MC2 passes less than the mirror.
* MC2 is four times MC1, so the switch opens about 40 mV before RAW falls to
* VDD and no reverse current flows while BLOCK swings. The drop at light load
* is held near that offset.
XMC1 REF REF RAW RAW sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 BLOCK REF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* about 64 MOhm
XRC1 REF MIRROR VSS sky130_fd_pr__res_xhigh_po w=0.35 l=9400
* 1:1 mirror, long and wide so that the pair matches at 17 nA
XMM1 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMM2 BLOCK MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends thorac_rectifier
