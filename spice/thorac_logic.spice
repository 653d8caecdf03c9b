* Thorac state logic
.subckt thorac_logic VDD TRIG_N DONE SHDN RST EN VGATE START CLEAR VSS

* Every gate pairs nfet_01v8_lvt with the standard pfet_01v8. Their subthreshold
* currents match within a factor of 2 near 0.3 V at tt, where the lvt pfet leaks
* as much at zero gate drive as the lvt nfet conducts fully driven. At fs_hot
* under 0.3 V the pfets' leakage wins, so SHDN holds both outputs low there.
* Minimum inverters unless noted. A stage that rises on the way from the trip
* to EN gets a pfet of 1 um, because pfet_01v8 is four times weaker than the
* lvt nfet at 0.5 V.

* reset: TRIG_N low and VGATE low
* reset is on the turn-on path: pfets four times the nfet width
* TRIG_N's pfet is twice that again. TRIG_N falls slowly behind its wiring, and
* the higher threshold lets RST_I rise earlier on that fall.
XR1P1 RST_N1 TRIG_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XR1P2 RST_I VGATE RST_N1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XR1N1 RST_I TRIG_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1N2 RST_I VGATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set: DONE and reset together
* two nfets in series, twice the width
XS1P1 SET_B DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1P2 SET_B RST_I VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1N1 SET_B DONE SET_N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS1N2 SET_N1 RST_I VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2P SET SET_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2N SET SET_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable latch, two NOR gates; SHDN clears it and wins over SET
* EN_B side strong: it must win the power-up race
XL1P1 EN_B_N1 SET VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL1P2 EN_B EN_I EN_B_N1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL1N1 EN_B SET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Standard nfet: after a dip to 0.15 V, EN_I is left floating near 0.4 V. An
* lvt device here still held EN_B low on that charge, and the latch came back
* set as the supply recovered. The standard threshold lets EN_B rise.
XL1N2 EN_B EN_I VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN_I side pull-up half as strong
XL2P1 EN_I_N1 SHDN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL2P2 EN_I EN_B EN_I_N1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clear-dominant: SHDN must overpower a set in progress
* 0.5 um long for current near 0.4 V, as in the EN pull-down; 4 um, because it
* must empty EN_I's leftover charge within a few us with SHDN at 0.2 to 0.3 V
* while the supply recovers from a dip (1 um left the latch set at sf_cold)
XL2N1 EN_I SHDN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2N2 EN_I EN_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* EN_I can't stay above the supply
* A supply that falls faster than the pull-ups can follow leaves EN_I charged,
* and the latch would come back set. This diode-connected lvt nfet drains EN_I
* into VDD once it stands a few tenths over it, and at zero drive leaks less
* than the lvt pull-downs it is set against.
XL3 EN_I EN_I VDD VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-up bias: gate capacitance holds EN_I to VSS and EN_B to VDD
* About 25 fF and 65 fF. They must also win against EN_I's leftover charge when
* the supply comes back from a dip; 8 fF each did not at sf_cold.
XCPU1 VSS EN_I VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCPU2 VDD EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* latch hold check: a copy of EN_B's gate with its pull-down halved
* EN_H falls only once EN_I stands far enough over EN_B's threshold that the
* latch holds with SET gone, even against a clear that is still half on.
* The copy's devices are EN_B's own types, so the margin holds over the N/P
* skew. One 1.26 um pfet stands for EN_B's two 1.68 um pfets in series.
XH1P EN_H EN_I VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XH1N1 EN_H EN_I EN_H_N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH1N2 EN_H_N1 EN_I VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VGATE: EN, and the latch holding
* VGATE ends RST, so it is taken from EN itself: RST then cannot fall before
* EN has risen. The first inverter's long standard nfet puts its threshold
* well over half the supply and delays VGATE by about 1 ns after a fast EN.
* After a supply step SHDN falls slowly from the kick, and SET can come while
* the clear still holds EN_I near half the supply. EN follows EN_I at a lower
* level than the latch needs to hold, so VGATE also waits for EN_H. Until
* then RST_I stays high and keeps SET on.
XV1P VG_B EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV1N VG_B EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR of VG_B and EN_H; pfets 2 um each to drive as the single 1 um one did
XV2P1 VG_N1 EN_H VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XV2P2 VGATE VG_B VG_N1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XV2N1 VGATE EN_H VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XV2N VGATE VG_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* delay control
* CLEAR is the complement of the RST output, so the delay starts only once RST
* is asserted at the pin, and DONE can never come before RST, whatever the
* supply did before. Decoding SHDN here as well put START's threshold apart
* from RST's clamp, and on a slow SHDN fall after a kick DONE set the latch
* while RST was still held low.
* CLEAR drives the delay block and its wiring, 1.68 um each; at 0.42 um it
* took 0.48 us to follow RST at 0.56 V on the extracted block
XD2P CLEAR RST VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XD2N CLEAR RST VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XD3P START CLEAR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3N START CLEAR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffers
* second stage drives 100 fF with edges near 1 ns at 1.8 V
* RST_B's fall is on the turn-on path and its rise is not, so only the nfet
* is widened, to drive the 8 um RST pull-up
XB1P RST_B RST_I VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1N RST_B RST_I VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* RST is a NOR of RST_B and SHDN, so it is held low while the supply is under
* V_sd. At fs_hot under 0.3 V a 0.15 um standard pfet at zero gate drive leaks
* about three times what a 0.15 um lvt nfet passes fully driven, so the gates
* before RST lose their levels there, and RST rose over half the supply from
* 0.20 to 0.28 V on every rise and at 0.27 V on every fall. The clamp is an lvt
* nfet 0.5 um long, the strongest length, on SHDN, which is decided by a
* resistor against nfets; the second pfet in series cuts the leakage it fights.
* pfets 8 um each, so that the pair drives 100 fF as one 4 um device. At 3 um
* RST followed RST_B by 0.47 us at 0.56 V on the extracted block.
XB2P1 RST_N2 SHDN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB2P2 RST RST_B RST_N2 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB2N RST RST_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp: 2/0.5 passes 1.8 nA at 0.25 V at fs_hot, where one 3/0.15 pfet leaks 2.6 nA
XB2N2 RST SHDN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* three times the old 0.42 and 0.84 um, in the same ratio, to drive the
* wider EN pull-up
XB3P EN_O_B EN_I VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* standard nfet, so that a half-resolved latch after a dip gives no EN pulse
XB3N EN_O_B EN_I VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* SHDN also pulls EN low directly, because the latch is slow to clear near 0.3 V
* pfets 6 um each: at 4 um EN took 0.56 us to follow EN_O_B at 0.56 V on the
* extracted block. At 8 um, on the recovery from a fast dip at fs_hot, VGATE
* ended SET before the latch could hold against the slowly falling SHDN, and
* EN rose twice with a 3 ns glitch between.
XB4P1 EN_N1 SHDN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB4P2 EN EN_O_B EN_N1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB4N1 EN EN_O_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 16/0.5 empties 100 fF in under 1 us with 0.35 V of gate drive at sf_cold
XB4N2 EN SHDN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* EN can't stay above the supply either; same diode, sized for the 100 fF load
XB5 EN EN VDD VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends thorac_logic
