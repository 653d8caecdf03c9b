# Design notes

## Main trade: chain delay against the step delay

The turn-on on a rising half-cycle is the DC trip plus the rise of the supply while the chain from the detector to EN responds. The enable delay after a fast step must still give a reset of at least 20 ns. The figures below simulate the extracted detector and delay with the other blocks as schematics.

| Quantity | tt | ss_cold | ff_hot | fs_hot | sf_cold | Run |
|---|---|---|---|---|---|---|
| Trip of the detector, 0.1 mV/us rise | 0.5307 V | 0.6420 V | 0.4167 V | 0.5897 V | 0.5952 V | margin bench |
| V_sd, 0.1 mV/us fall (schematic) | 0.4061 V | 0.4592 V | 0.3371 V | 0.4129 V | 0.3866 V | margin bench |
| Supply step to 30 mV over the DC trip, to RST | 1.97 us | 2.56 us | 1.16 us | 1.12 us | 4.51 us | chain bench |
| Same step, to EN (the chain delay) | 2.55 us | 3.34 us | 1.50 us | 1.32 us | 6.24 us | chain bench |
| Enable delay block at 0.55 V | 216 ns | 842 ns | 103 ns | 165 ns | 1000 ns | delay bench |
| Enable delay block at 1.98 V | 43 ns | 54 ns | 35 ns | 38 ns | 48 ns | delay bench |
| Enable after a step to the corner's peak, whole macro | 0.199 us | 0.268 us | 0.147 us | 0.159 us | 0.240 us | step bench |
| Reset after that step | 45.8 ns | 58.5 ns | 37.2 ns | 39.6 ns | 51.9 ns | step bench |

Every figure is from `make test` (`signoff run signoff/thorac.toml`). The chain delay is within the plan's 5 us at tt and 20 us elsewhere. The turn-on shift from 60 Hz to 1 kHz is 40.7 mV at tt, inside the 60 mV stretch, and the highest 1 kHz turn-on is 0.698 V, at ss_cold. Over 100 mismatch samples at ss_cold the turn-on has a mean of 0.703 V and a sigma of 36 mV, and the highest is 0.800 V (yield samples), within the plan's 0.75 V and 0.13 V.

A signoff row compares only figures of one corner, so the row enable_delay_ratio holds the ratio of the delay at 0.55 V to the delay at 1.98 V at each corner (20.8 at worst, at sf_cold). The delay block alone gives 35 ns at ff_hot, over the plan's 30 ns. After a step SHDN holds RST low while the step kick lasts, so the reset width is the enable delay at the full supply, 37 ns at ff_hot (Skewed process corners, below).

## Failures and fixes

Every figure in this section comes from the circuit of its time, before the skewed corners were locked, and the ones up to the rectifier's drop from the schematic, before the detector and the delay were drawn. A figure marked scratch deck came from a short deck around one block or the top, at tt, with the kit's models; those decks are not committed.

**60 Hz run was a 1 kHz run.** `alter @vh[sin] = [ 0 {vdd} 60 ]` in the control block was ignored without a message, so the second transient of the turn-on bench ran at 1 kHz again. The bench now uses a `frequency` parameter with `alterparam` and `reset`.

**Logic lost its levels near 0.3 V.** With pfet_01v8_lvt pull-ups, a NOR gate whose input was at VDD (0.33 V) still gave 0.26 V (operating point of thorac_logic, scratch deck). The lvt PMOS leaks 0.9 nA/um at zero gate drive, as much as the lvt NMOS conducts at 0.3 V (device sweeps, scratch deck), and RST and EN sat near mid-rail while VDD rose through 0.2 to 0.3 V (bursts bench at tt, inner nodes saved). Every gate now pairs nfet_01v8_lvt with the standard pfet_01v8, whose currents match within a factor of 2 at 0.3 V.

**Turn-on rose to 0.69 V at tt after that change** (turnon bench). The standard PMOS is four times weaker than the lvt NMOS at 0.5 V (device sweeps, scratch deck), and the latch's long-channel pull-up on EN_I took 35 us to rise (whole macro stepped to 0.52 V, scratch deck). Pull-ups on the rising path from the trip to EN are now 1 um or wider, the latch pull-ups are minimum length, and the power-up capacitors are about 8 fF instead of 30 fF.

**The delay capacitor charged in the gaps.** The 4/0.35 lvt switch leaked about 3.5 nA into the held capacitor (0.88 nA/um from the device sweeps), more than the 1 um clear device sinks at 0.3 V, so RAMP and DONE rose while VDD fell through 0.3 V (bursts bench at tt, inner nodes saved). The switch is now 8/1 (leakage near 0.1 nA), and the clear device is 2 um wide.

**EN stayed high to 0.07 V at ss_cold.** SHDN rose at 0.37 V, but the latch took 40 us to clear at 0 C and the EN buffer never followed (bursts bench at ss_cold, inner nodes saved). SHDN now also pulls EN low through the output gate, and the sense inverter is skewed low so that SHDN rises sooner. EN now falls at 0.331 V at ss_cold (`make test`).

**A fast supply step could leave the latch set.** The shutdown resistor of about 8 MOhm cannot raise SHDN on a 10 ns step. A step kick (50 fF MIM capacitor from VDD, about 4 MOhm to VSS, inverter into the SHDN gate) holds SHDN high after a step, long enough that EN follows 0.17 us (ff_hot) to 0.30 us (ss_cold) after the supply (step runs), and a 1 kHz half-cycle lifts it by only a few mV. The kick also fires on a fast step while enabled, which gives a fresh reset.

**Short reset pulses were stepped over.** At a mismatch trip near 0.9 V the RST pulse is about 100 ns wide, and with a 0.1 us maximum step 13 of 100 samples read as failures (yield bench at ss_cold, 100 samples). The 1 kHz rising half-cycle benches now step at most 20 ns.

**A false operating point.** One mismatch sample of that run started at VDD = -1.74 V, the res_xhigh_po trap. Every bench now starts with `uic` from all nodes at zero, with its sources at zero at time zero.

**The detector answered slowly near its trip.** A step to 30 mV over the trip took 11 us to reach RST at tt (chain bench), and the 1 kHz turn-on at ss_cold was 0.785 V, 15 mV from the limit (turnon bench). LOAD settles within 1 us, but the output inverter's standard nfet, driven by LOAD at about 0.37 V, then takes over 10 us to pull TRIG_N down (detector stepped to 0.52 V, scratch deck). Two minimum inverters now buffer TRIG_N, so that the slow inverter drives one gate instead of the NOR gate and the wiring. This brought the chain delay to 6.6 us (chain bench) and the ss_cold turn-on to 0.758 V (`make test`).

**An lvt nfet in the detector's inverter let go at high supply.** An lvt nfet there, with a 12/1 diode load to keep the trip, cut the chain delay to 4.7 us (chain bench) and the shift to 58.5 mV (turnon bench at tt). Above about 1.5 V at ss_cold and 70 C, though, LOAD stayed under that inverter's threshold, so TRIG_N went high again. A 1.98 V step at ss_cold then gave a 2 ns reset and no enable at all (step bench with `--at vdd=1.98` and `--at temp=70`, outside the locked corners). We went back to the standard nfet with a 2.3/1 diode load. The trip bench now ramps on to 2 V, and the row trip_held requires TRIG_N to stay low all the way at 0 C and 70 C at every corner. The row step_enable_crossings runs the step at both supplies and both temperatures at ss_cold and ff_hot.

**The rectifier conducted backwards.** With VDD held at 1.8 V and the harvester at rest, 1.36 mA flowed from VDD into the harvester's series capacitor (reverse bench, tt). The cross-coupled PMOS is fully on whenever the opposite terminal is low, whatever its drain voltage. The PMOS pair now feeds a node RAW, and a long-channel lvt switch from RAW to VDD is opened by a common-gate comparator once RAW falls below VDD. The reverse bench now reads 0.33 uA at tt, most of it the macro's own current. Each comparator branch draws about 0.1 uA through 16 MOhm, which raised the idle current from 0.247 to 0.403 uA at tt (idle bench).

**The forced-latch case did not force the latch.** A 200 uA pulse into EN_I during the step's edge left it at 0.1 V, because the clear device, held on by the step kick, sinks more (step bench at tt, printed as en_i_forced). The bench now pushes 1 mA, which drives EN_I above the supply at every corner.

**The abort bench never cut a reset short.** Dips placed by time around the ff_hot trip either came before RST rose at the output or after the latch had set, and a dip to 0.38 V at ff_hot left the detector tripped. The bench now drops the supply to 0.43 V as soon as RST rises, at tt, where the gap between V_sd and the trip is widest. Even then the reset completes, because the detector lets go more slowly than the latch sets, so the bench prints aborted = 0 and the row holds only the reset width after the following step.

**The delay bench lost its first measure.** After `reset` and a second `tran`, a `let` in the control block could not see the first transient's measure. The value is now kept in a control variable.

**The measurement took an infinite sample as data.** `read_wrdata` rejected NaN but not inf, and a trace with an infinite EN sample gave no edges and no error. It now rejects any value that is not finite, and a test covers it.

The rectifier's drop at 100 uA from a DC input is 0.112 V at tt and 0.123 V at worst, ss_cold (`signoff sim signoff/thorac.toml rectifier --corner CORNER`), inside the plan's 0.15 V.

Once the storage no longer drained into the harvester, the 1 kHz valleys stopped reaching V_sd, so the valley bench's load went from 19 kOhm to 16.5 kOhm (valley bench at tt: lowest valley 0.405 V, 12 enables in 6 ms).

The idle current at ff_hot is 3.19 uA (`signoff sim signoff/thorac.toml idle --corner ff_hot`, extracted detector and delay), mostly junction and subthreshold leakage at 70 C. The specification holds the idle current at tt only.

## Brown-out path and reset overlap

This section and the next describe the circuit before the skewed corners were locked, with SHDN driven through pfets and the detector's diode load and skewed inverter. The present shutdown detector and detector are described under Skewed process corners, and their figures replace the ones here.

The second review found that EN fell too late on a fast collapse and that RST could end before EN rose. The collapse bench enables the macro from a supply through 10 Ohm into 10 nF with the harvester pins at rest, then lets the supply fall exponentially with a 25 us time constant, three times. Its rows hold the sequence, the supply at the EN fall (at least 0.25 V) and the re-arms at every corner, and one collapse over 30 mismatch samples at ss_cold. The overlap (EN's rise to RST's fall) is printed by the turnon, step and bursts benches and held at 0 or more at every corner.

**SHDN never rose at ss_cold on a 25 us collapse.** SENSE rose on time, but SENSE_B fell slowly and SHDN stayed at -0.1 V while VDD fell through 0.3 V, so EN was still 0.39 V when VDD reached 0.28 V (collapse deck with inner nodes at ss_cold, scratch). At 0.4 V, ss and 0 C a standard pfet passes under 1 nA/um, and the lvt nfet at 0.15 um passes 0.87 nA/um against 6.2 nA/um at 0.5 um and 7.5 nA/um at 1 um, because of its reverse short-channel effect (device sweeps, scratch deck). The SHDN pull-ups are now lvt pfets 1 um long (their leakage at ff_hot is 1.9 nA/um against 92 nA/um at 0.35 um), and SENSE_B's pull-down, EN's pull-down on SHDN and the latch's clear device are lvt nfets 0.5 um long. EN is now empty before the supply dies and stays under 20 mV while VDD is below 0.2 V, where it had floated at 0.14 to 0.21 V (collapse traces of `make test`).

**A wider EN pull-down made the brown-out slower.** With 12/0.5 instead of 8/0.5 the extra gate on SHDN kept SHDN under VDD for several us in a mismatch sample at ss_cold (scratch copy of that sample's deck). We kept 8/0.5.

**SHDN then released late on a rising supply.** The stronger SENSE_B pull-down held SHDN high to 0.59 V at tt, over the trip, so the 1 kHz turn-on at tt rose from 0.573 V to 0.604 V and the shift to 92 mV (`signoff sim signoff/thorac.toml turnon --corner tt`). Of three SENSE_B pull-ups tried (scratch decks at three corners), a standard 1/0.15 pfet gave the shortest brown-out at ff_hot and brought the 1 kHz turn-on at tt back to 0.573 V.

**RST ended before EN rose.** VGATE, which ends RST, came from the latch while EN still rose through its output stage. VGATE now comes from the EN output through two inverters, and the first has a standard 0.42/2 nfet so that its threshold lies over half the supply. After a 1.98 V step the overlap is still only 0.8 to 1.5 ns, because both outputs switch within a few ns there (`make test`, step and crossings). A 4 um long nfet gave 1.1 ns at ff_hot but held VGATE low for over 1 us after EN at 0.43 V (abort bench at tt), so we took 2 um.

**The abort bench lost its step figures.** With V_sd lower, EN set during the dip to 0.43 V, then glitched for 3 ns on the step's edge, and the measurement took that glitch as the enable after the step (`signoff sim signoff/thorac.toml abort --corner tt`). It now takes the last enable rise of the run and the reset pulse before it.

**One of 30 mismatch samples kept EN high to 0.25 V.** Sample 28 of `signoff sim signoff/thorac.toml collapse --corner ss_cold --samples 30 --at cycles=1` had V_sd low enough that SHDN rose only at 0.37 V and EN stayed over half the supply until 0.247 V. The comparison device in the shutdown detector is now two 0.42/0.5 lvt nfets in series. This raises V_sd by 30 mV at every corner and halves its spread, and all 30 samples now drop EN at 0.407 V or higher (`make test`).

**The collapse bench could not resolve the overlap.** Its 50 ns maximum step put 33 ns between samples at EN's rise, and two mismatch samples read -3.7 ns and -5.4 ns from interpolation. The collapse bench no longer prints the overlap. The rows on the turnon bench (20 ns steps at 1 kHz), the step bench (0.1 ns) and the bursts bench hold it.

We plotted the nodes at the worst corners from scratch copies of the benches' decks with inner nodes saved (the plots are not committed). On a 25 us collapse at ss_cold SENSE rises first, SENSE_B falls, SHDN rises to VDD and EN and EN_I fall within about 1 us of it, with EN riding a few tens of mV over the falling VDD until then. After a 1.98 V step at ff_hot EN rises first, then VG_B falls, VGATE rises, RST_I falls with a short undershoot, and RST falls last, 0.8 ns after EN crosses half the supply.

Two traps of the scratch decks: pfet_01v8_lvt has no model under 0.35 um, which ngspice reports only as an empty netlist, and a copy of a mismatch sample's deck draws other values unless signoff's start-up file (ngbehavior=hsa) lies beside it.

## Detector current and speed

The detector drew 325 uA at 1.98 V, ff_hot, with the sensing rail on, and the review expected extraction to take the ss_cold turn-on from 0.758 V to 0.783 V. The mirror is now three lvt pfets 0.42/3, which limit the current while the sensing device stays saturated (a long standard pfet raised the trip by 0.3 V because the sensing device left saturation). The diode load is 0.42/4, weak on purpose, so that LOAD rises to about 1.4 V at 1.98 V and nearly turns off the inverter's pfet. The inverter's pfet is an lvt 0.7/0.42, which carries nanoamps at the trip where a minimum standard pfet carried about 80 pA. The row detector_current holds the current at 1.98 V (22 to 40 uA, worst at ff_hot, `make test`). With 2 fF added on each of RAIL, MIRIN, LOAD, TRIG_A and TRIG_B the 1 kHz turn-on at ss_cold was 0.696 V (schematic, scratch change).

Three attempts at the frequency-shift stretch row, each on the schematic with the shutdown detector and logic of their time:

| Attempt | Change | Shift at tt | tt 60 Hz / 1 kHz | ss_cold 60 Hz / 1 kHz | Chain at tt |
|---|---|---|---|---|---|
| 1, kept | mirror, load and inverter pfet as above (lvt 0.7/0.42) | 59.6 mV | 0.511 / 0.571 V | 0.605 / 0.681 V | 3.56 us |
| 2 | inverter pfet 0.42/0.4 | 54.6 mV | 0.516 / 0.571 V | 0.606 / 0.680 V | 3.24 us |
| 3 | inverter pfet 0.7/0.38 | 37.8 mV | 0.533 / 0.571 V | 0.614 / 0.682 V | 2.33 us |

Attempt 2 makes the inverter only 2.7 times the sensing device's area, under the plan's 4 times. Attempt 3 raised the ff_hot trip at 70 C to 0.562 V, and on a later burst at ff_hot EN then rose with no reset (`signoff run signoff/thorac.toml`, function at ff_hot). The macro relies on the detector tripping before SHDN releases on a rising supply at ff_hot, and we have not found the mechanism of that failure, so the ff_hot trip is kept at 0.525 V. With the repaired shutdown path and logic and the drawn detector, attempt 1 gives a shift of 47 mV at tt (`make test`), and the bursts pass at both supplies and both temperatures at every corner (`signoff sim signoff/thorac.toml bursts --at vdd=1.62,1.98 --at temp=0,70`).

## Brown-out delay against the collapse rate

The brown-out delay runs from VDD falling through V_sd (the shutdown bench's DC figure at the corner) to EN falling through half the supply, on one exponential collapse from the harvester peak. `make brownout-record` (doc/brownout_record.sh) writes it to doc/records/brownout_transistors.md, on the extracted detector and delay with the other blocks as schematics. The last run, with the present circuit, gave:

| Corner | V_sd (V) | 1 ms | 200 us | 50 us | 25 us | 10 us |
|---|---|---|---|---|---|---|
| tt | 0.39965 | 7.270 us | 5.608 us | 4.167 us | 3.710 us | 3.911 us |
| ss_cold | 0.44719 | 10.049 us | 6.666 us | 4.936 us | 4.616 us | EN high at 0.25 V |
| ff_hot | 0.34509 | 6.227 us | 4.908 us | 3.508 us | 2.977 us | 2.534 us |
| fs_hot | 0.41422 | -123.946 us | -11.653 us | 3.481 us | 2.991 us | 2.618 us |
| sf_cold | 0.37693 | 8.316 us | 6.578 us | 5.099 us | 4.790 us | EN high at 0.25 V |

The plan's budget of 5 us at a 25 us time constant holds at every corner, 4.8 us at worst (sf_cold). On slow collapses the delay is long in time but short in voltage. At 1 ms the supply falls about 0.4 mV/us as it passes V_sd, so a few microseconds there are a few millivolts of supply. The negative delays at fs_hot come from the latch, which lets EN fall above V_sd at that corner (see the behavioural model's notes below). With SHDN's hysteresis the path no longer keeps up with a 10 us collapse at ss_cold and sf_cold, where EN stays high to 0.25 V. It kept up at every corner with the resistor-pulled SHDN before (2.928 us at 25 us at tt on that circuit).

## Skewed process corners

The kit's fs and sf sections move the nfets and pfets in opposite directions. At 0.5 V and 27 C a 1 um nfet_01v8 in fs passes about a tenth of its tt current and a pfet_01v8 about 16 times its tt current, and sf is the reverse. Every decision that set an nfet against a pfet near threshold moved with that skew, so the fixes below follow one rule: a decision compares an nfet with an nfet, or a device with a resistor. fs_hot (1.98 V, 70 C, passives low) and sf_cold (1.62 V, 0 C, passives high) are locked corners, and every row that names no corners runs at all five.

**The detector's trip followed the N/P ratio.** Once the mirror saturated, LOAD sat about 0.12 V under VDD, and TRIG_A fell only when the inverter's standard nfet beat the lvt pfet with that drive. The DC trip was 0.84 to 0.87 V in fs and 0.27 to 0.35 V in sf (third review round). The detector now compares two currents at TRIG_A. Half the sensing current, through the 2:1 mirror of long lvt pfets, pulls TRIG_A up. One unit of an nfet mirror pulls it down with a twentieth of a reference current, set by 2.6 MOhm of res_xhigh_po into twenty diode-connected lvt nfets. The reference branch hangs from the sensing rail through an nfet switch, so it is off while enabled. Three inverters follow, the first two with lvt nfets so that they switch at 0.4 V in fs, and the last with a standard nfet, whose low leakage keeps TRIG_N high at 0.2 V in sf. In the sf section the mirror pair sets the floor of the trip, because it needs about 0.55 V to carry the trip current and the sensing device then drops into triode.

| Corner | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| DC trip (V) | 0.5307 | 0.6420 | 0.4167 | 0.5897 | 0.5952 |
| V_sd (V) | 0.4061 | 0.4592 | 0.3371 | 0.4129 | 0.3866 |
| Trip minus V_sd (V) | 0.1246 | 0.1828 | 0.0797 | 0.1767 | 0.2086 |

The trips come from `signoff run signoff/thorac_detector.toml` (extracted detector), and V_sd and the margin from the margin bench in `make test` (extracted detector, schematic shutdown detector), whose own trips agree with the first within 0.4 mV.

**The brown-out path died at sf_cold.** SHDN rose through an lvt pfet whose 0.35 V of drive passed no more than the lvt nfets' leakage on SHDN, so SHDN stayed near 0 V and EN was 0.389 V when VDD passed 0.25 V (third review round). SHDN is now the resistor-pulled sense node itself. Below V_sd the comparison stack is off and the 8 MOhm resistor holds SHDN at VDD on a falling or a rising supply, and SHDN drives only nfets (EN's pull-down, the latch's clear and RST's clamp) and the series pfets that it cuts. The step kick no longer drives SHDN through an inverter, whose pfet also lost to nfet leakage near 0.4 V in sf and cut the stack on a slow rise. A lagging copy of VDD (LAG, 4 MOhm into 50 fF) now drives an nfet in series with the stack and a pfet from SHDN to VDD, so SHDN is held high for about 200 ns after a fast step. EN's pull-down on SHDN went from 8/0.5 to 16/0.5, so that it empties 100 fF in under 1 us with 0.35 V of drive at sf_cold.

**V_sd came within 46 mV of the trip at ff_hot.** With SHDN as the sense node the stack of two lvt 0.42/0.5 devices put V_sd 46 mV under the trip at ff_hot, where both are lowest, against our row trip_margin of at least 50 mV (margin bench at ff_hot). A wider stack lowers V_sd, and a wider stack cut moves it less. Four attempts and the kept sizes, each on the margin bench at five corners (extracted detector, schematic shutdown detector); we noted V_sd at ff_hot only for the last two:

| Stack (two in series) | Stack cut | Margin at ff_hot | V_sd at ff_hot |
|---|---|---|---|
| 0.42/0.5 | 3/0.5 | 45.9 mV | not noted |
| 0.84/0.5 | 3/0.5 | 51.5 mV | not noted |
| 1/0.5 | 6/0.5 | 60.5 mV | not noted |
| 2/0.5 | 8/0.5 | 93.2 mV | 0.323 V |
| 1.5/0.5, kept | 7/0.5 | 79.7 mV | 0.337 V |

We kept 1.5 um, which leaves V_sd over 0.30 V at ff_hot with room for the crossings row on V_sd (at least 0.30 V at ff_hot with passives high).

**RST rose on a dying supply at fs_hot.** With the new detector and shutdown path the bursts at fs_hot failed their sequence. RST rose over half the supply from 0.20 to 0.28 V on every rise and at 0.27 V on every fall, and was still high when VDD passed 0.25 V in the gaps (bursts bench at fs_hot, and a scratch copy with VGATE and RST_I saved). Below about 0.3 V at fs_hot a 0.15 um standard pfet at zero drive leaks about three times what a 0.15 um lvt nfet passes fully driven (0.86 nA against 0.25 nA at 0.25 V, device sweeps in a scratch deck), so the gates before RST lose their levels there. A pfet 0.35 um long leaks only 59 fA, but its on-current at 0.5 V is about 30 times smaller than at 0.15 um, so long pfets everywhere would make the turn-on path far too slow. RST's output stage is now a NOR of RST_B and SHDN: SHDN, decided by a resistor against nfets, holds RST low through a 2/0.5 lvt nfet and cuts its pull-up with a second series pfet. All five corners now pass the bursts with EN falling at 0.33 V or more (`make test`, extracted detector and delay, schematic rest).

**The reset after a step got shorter.** The clamp also holds RST low while the step kick holds SHDN high, so after a fast step RST now rises only when the kick lets go and lasts for the enable delay at the full supply. At ff_hot the reset after a 1.98 V step went from 176 ns to 37 ns, against the specification's 20 ns (`make test`), and the lowest at the crossings is 34.6 ns (ff, 0 C, 1.98 V). The abort bench's reset after the step that follows its dip went from 155 ns to 44 ns at tt for the same reason. We kept the clamp, because without it RST is not defined under 0.3 V at fs_hot.

**DONE stood high at 0.4 V at fs_hot.** The model bench's characterisation of the enable delay read a negative delay at 0.4 and 0.45 V at fs_hot, because DONE was already at 0.38 V before START rose. DONE's pull-down, an lvt nfet 0.42/0.15 with full drive, passed 1.5 nA, and the lvt pfet 1/1 above it leaked 6.5 nA (device sweeps at fs_hot and 0.4 V, scratch deck). Below the trip this is harmless, since the latch sets only on DONE and RST together, but a sample whose trip lies near 0.45 V would get an enable within gate delays of RST. The pull-down is now an lvt nfet 0.84/0.5, like RAMP_B's, which passes 27 nA there, and the delay at 0.4 V at fs_hot is 0.85 us. DONE now sits at 10 mV until START rises (same deck with the extracted delay's pull-down resized, START, CLEAR, RAMP, RAMP_B and DONE plotted). The delay block's other figures moved by 2 to 5 % (same deck at the other supplies).

**The latch came back set after a collapse faster than the brown-out path.** Held-out decks of the third review left EN_I and EN near mid-supply at the supply's floor, and whether the latch came back set depended on the time step. The outrun bench drives the supply from the full peak down exponentially with a 1 us time constant, so that EN is still high when VDD passes 0.25 V at every corner (row outrun_outran), then lets the standard harvester's next half-cycle bring it back. A diode-connected lvt nfet now drains EN_I into VDD once it stands a few tenths over the supply, and a wider one drains EN, so the latch forgets its state with the supply. At zero drive each leaks less than the lvt pull-downs it is set against. RST comes before EN on that rise at every corner (rows outrun_sequence and reset_overlap_outrun).

**The rectifier leaked at fs_hot and drew 104 nA at rest.** The 20/0.35 lvt pfets of the bridge leaked 5.8 uA at fs_hot with the whole supply across the off device. They are now 40/1, which leak 89 nA (device operating points at fs_hot, 1.98 V and 70 C, scratch deck) and still conduct from 0.5 V at start-up, and the lvt nfets went from 10/0.15 to 16/0.35, which leak a hundredth as much at 70 C. The comparator's 16 MOhm branches drew about 0.1 uA each from VDD. Its bias now comes from the bridge's raw node through 64 MOhm into an nfet mirror, so nothing flows with the harvester at rest, and MC2 at four times MC1 opens the switch about 40 mV before RAW falls to VDD. Holding the harvester's peak as DC, the rectifier now draws 25 nA from VDD and 17 nA from the harvester at tt (model bench's block currents, schematic rectifier), against the plan's 20 nA, and the whole macro 0.262 uA at tt, down from 0.402 uA (idle bench in `make test`, extracted detector and delay, schematic rest).

**The logic's characterisation timed out at ss_cold.** The model bench waited 100 us after DONE for EN at each slow supply. At 0.4 V and ss_cold EN now takes 102 us, where it took 96 us without the two drain diodes and 100 us with the old 8/0.5 pull-down (scratch copies of the characterisation deck). The bench now waits 300 us. The detector never trips at 0.4 V at ss_cold (its trip there is 0.64 V), so the slow enable costs nothing on a rising supply.

### Time step

The benches that read RST or EN step at most 20 ns wherever either can switch. The turnon, bursts and collapse benches take the largest step as the parameter max_step (20 ns), and we ran each once at tt with 10 ns (`signoff sim signoff/thorac.toml BENCH --corner tt --at max_step=10n,20n`, extracted detector and delay, schematic rest):

| Bench | Figure | 20 ns | 10 ns |
|---|---|---|---|
| turnon | turn-on at 60 Hz / 1 kHz | 0.5396 / 0.5803 V | 0.5396 / 0.5803 V |
| turnon | shift | 40.7 mV | 40.7 mV |
| turnon | least overlap | 542.39 ns | 542.36 ns |
| bursts | sequence, re-arms | 1, 3 | 1, 3 |
| bursts | lowest EN fall | 0.3957 V | 0.3957 V |
| bursts | least overlap | 541.98 ns | 541.91 ns |
| collapse | sequence, re-arms | 1, 3 | 1, 3 |
| collapse | lowest EN fall | 0.3612 V | 0.3612 V |

No figure moved by more than its last printed digit, except the overlaps, which moved by 0.07 ns against a 10 or 20 ns step, within the interpolation between samples.

### Other skewed conditions

Beyond the two locked skewed corners, we ran the benches that decide the sequence once at four more skewed conditions, from a scratch configuration that includes signoff/thorac.toml and adds these corners (`signoff sim SCRATCH turnon bursts step collapse outrun margin chain`, extracted detector and delay, schematic rest). Every row that names no corners was met at all four. The turn-on shift, which the specification holds at tt, was 62.4 mV in sf at 0 C and 1.98 V, over the 60 mV stretch. The step bench also ran at both supplies and both temperatures at each.

| Condition | Turn-on 60 Hz / 1 kHz (V) | Trip minus V_sd (V) | Chain (us) | Bursts: lowest EN fall (V) | Collapse: lowest EN fall (V) | Outrun: RST before EN | Step: least reset (ns) |
|---|---|---|---|---|---|---|---|
| fs, 0 C, 1.62 V, passives high | 0.6661 / 0.7018 | 0.191 | 1.89 | 0.4483 | 0.4071 | yes | 61.1 |
| sf, 70 C, 1.98 V, passives low | 0.4765 / 0.5139 | 0.144 | 2.20 | 0.3333 | 0.3070 | yes | 31.2 |
| fs, 70 C, 1.62 V, passives high | 0.5783 / 0.6111 | 0.177 | 1.81 | 0.3829 | 0.3553 | yes | 61.1 |
| sf, 0 C, 1.98 V, passives low | 0.6279 / 0.6903 | 0.213 | 4.82 | 0.3866 | 0.3520 | yes | 31.2 |

The sequence held on every burst, collapse and outrun there, with at least 132 ns between EN's rise and RST's fall on a half-cycle and 0.97 ns after a step. Mismatch was not run at the skewed corners.

## Dips of the supply

The fourth review found two dips that gave an enable with no reset. A supply that stopped within a few mV of V_sd left SHDN halfway up, where EN's pull-down acted and the latch's clear did not, and a short dip to 0.15 V with a fast recovery left the latch set. The figures in this section are from the schematic shutdown detector and logic with the extracted detector and delay. Those marked scratch come from short decks that are not committed (a fast-dip deck with the recovery edge as a parameter, and the shutdown detector alone on a 0.5 mV/us fall and rise).

**One SHDN decision.** The shutdown detector now has positive feedback. While SHDN is low, FB sits at VDD and a feedback nfet beside the stack adds pull-down, so the supply must fall further before SHDN rises. Once SHDN rises, a 16/0.5 lvt nfet pulls FB down against its own 8 MOhm resistor, the feedback lets go, and SHDN snaps to the supply. Both decisions are an nfet against a resistor. The plan's candidate (a 4/0.5 feedback device beside the 1.5/0.5 stack) gave 29 to 44 mV of hysteresis, but the falling V_sd dropped by about 60 mV, to 0.345 V at tt and 0.284 V at ff_hot (scratch). A narrower stack barely moved the falling threshold, because the single feedback device set it. With the feedback device at 1/0.5 and the stack at two 0.6/1.5 devices, the stack alone sets the release and the two together set V_sd, close to where it was.

| Corner | V_sd, falling (V) | Release, rising (V) | Hysteresis (mV) | Trip minus release (mV) |
|---|---|---|---|---|
| tt | 0.3997 | 0.4284 | 28.7 | 102.4 |
| ss_cold | 0.4472 | 0.4701 | 22.9 | 171.9 |
| ff_hot | 0.3451 | 0.3801 | 35.0 | 36.7 |
| fs_hot | 0.4142 | 0.4480 | 33.7 | 141.7 |
| sf_cold | 0.3769 | 0.4038 | 26.8 | 191.4 |

The table is the margin bench (`signoff sim signoff/thorac.toml margin`, 0.1 mV/us, schematic shutdown detector with 4 fF on SHDN, extracted detector). V_sd at the crossings is 0.332 V at least (ff, 70 C, passives high, `signoff sim signoff/thorac_crossings.toml shutdown`). The dip bench now holds the sequence at its five floors at every corner.

**The latch came back set after a fast dip.** With the hysteresis alone, every 0.15 V dip at sf_cold still brought EN back with no reset (scratch, 20 ns steps). We then swept the recovery edge from 0.5 to 20 us at the five corners and changed one thing at a time.

1. A longer step kick (10 MOhm into 50 fF) with a wider kick pfet and latch clear passed 0.5 us edges, but edges of 1 to 10 us still failed at sf_cold. SHDN lags the supply by the slope times 8 MOhm times about 170 fF of gates, and the latch regenerated from the charge left on EN_I (0.3 to 0.4 V) before SHDN had cleared it.
2. FB and SHDN form a cross-coupled pair that has no state under 0.2 V. On a recovery FB, with little capacitance, rose before SHDN and the feedback held SHDN low below the release. A 200 fF capacitor on FB made it wake low but also held it high through a 10 us fall, so SHDN never rose on the fall. We took it out.
3. The latch's EN_B pull-down on EN_I and the first EN buffer are now standard nfets, so that EN_I's leftover charge can neither hold EN_B low nor pass a pulse to EN, and the power-up bias capacitors grew from 8 fF each to about 25 fF (EN_I) and 65 fF (EN_B). The clear grew to 4/0.5. One case in 30 still failed (sf_cold, 5 us edges).
4. That case was a slow SHDN fall after the kick. START decoded SHDN through its own inverter and rose while RST's clamp still held RST low, and DONE then set the latch with no reset at the pin. CLEAR is now the complement of the RST pin itself, so the delay cannot start before RST is asserted.

At 20 ns steps one recovery at sf_cold read an enable with no reset that vanished at 5 ns and at 2 ns (scratch). The latch flipped within one 40 ns step while SHDN fell from 1.07 to 0.49 V. The fast-dip bench therefore steps at 5 ns. With the kick at 8 MOhm, every recovery edge from 0.5 to 20 us at the five corners gave RST before EN (scratch, 5 ns steps), and so did the fast-dip bench (`signoff sim signoff/thorac.toml fastdip`).

EN itself does not lose its charge in the dip. EN drives 100 fF, floats 0.2 to 0.4 V over the 0.15 V supply at tt, ss_cold and sf_cold even after 20 us, and is still above half the supply when the supply comes back through 0.2 V. The lvt drain diode conducts only a few tenths over the supply, and the 16/0.5 pull-down has 0.15 V of drive there. EN then falls as the supply recovers, and RST comes before the next EN rise. We tried three ways to empty EN in the dip, one change at a time, with the fast-dip bench at five corners (`signoff sim signoff/thorac.toml fastdip`, 5 ns steps, extracted detector and delay, schematic rest), and took each out again.

1. An 8 MOhm res_xhigh_po from EN to VSS. EN then drains with a time constant of about 1.4 us at ss_cold, and the 5, 10 and 20 us dips pass at every corner. The 2 us dip still fails at ss_cold and sf_cold, where EN starts the floor at 0.55 V and is at 0.130 and 0.123 V as the supply returns through 0.217 V (half of it is 0.108 V). The resistor adds 0.22 uA at tt (idle current 0.478 uA, against 0.262 uA) and brings the harvester-at-rest current at ff_hot to 0.874 uA (`signoff sim signoff/thorac.toml idle reverse`). Worse, near 0.5 V the two standard pfets that pull EN up are below threshold and cannot hold EN against the resistor. The whole configuration (`signoff run signoff/thorac.toml` on that netlist) then failed the function rows at tt, the dip row at tt, the reset overlap on bursts at sf_cold, the chain delay at sf_cold and the model bench's logic characterisation, whose EN never rose.
2. The same resistor with the two EN pull-up pfets as lvt devices (4/0.35). EN follows the falling supply further, to 0.35 and 0.39 V at ss_cold and sf_cold, and passes the 2 us dip there. But on the recovery the lvt pull-up wins over the SHDN pull-down before SHDN has risen, so EN came back with no reset at tt, ss_cold, ff_hot and fs_hot, and at ff_hot EN was already high as the supply first passed 0.2 V on power-up. This is a pfet against an nfet near threshold again.
3. The EN drain diode at 24, 4 and 2 um in place of 8 um, with the resistor. The level at which EN stops following the supply did not move (0.545 V at ss_cold in every case), because the pull-up pfets' reverse conduction sets it, and the wider diode only added gate capacitance to EN (0.158 V at the return at ss_cold with 24 um).

A path that empties EN under a 0.15 V supply has to be passive, since no device has any drive there, and any resistor small enough to drain 100 fF within a microsecond or two overpowers EN's own pull-up near the 0.45 V turn-on, where the pfets are below threshold. A stronger pull-up moves the recovery back to a pfet against an nfet. We therefore keep the landed circuit, which has RST before every EN rise at every corner, and the fast-dip row stays in signoff/pending as unmet with these figures. The one candidate that we did not try needs the architecture's review first: a node that keeps the supply's recent level on a capacitor and turns on a pull-down on EN when the supply falls much faster than any harvester cycle.

**The step after the change.** The longer kick and the larger SHDN load lengthen the enable after a supply step, from 0.27 us to 0.54 to 0.74 us at ss (0 and 70 C, both supplies), 0.91 us at ff, 70 C, 1.98 V with passives high, against the specification's 1 us, and past the plan's 0.5 us budget at ss_cold. The reset after a 1.98 V step at ff_hot grows from 37 ns to 76 ns, because RST now waits for the kick at the pin and the kick ends later (`signoff sim signoff/thorac.toml step` and `signoff sim signoff/thorac_crossings.toml step`, schematic rest). The step bench's forced case (1 mA into EN_I during the edge) no longer drives EN_I over the supply at 1.98 V, where the wider clear holds it at 0.3 to 0.5 V at 118 ns, so there it forces less than it did.

## The drawn blocks

**The delay ratio missed 30 at ss_cold once the delay was drawn.** The extracted delay took 1.81 us at 0.55 V at ss_cold against 1.29 us for the schematic (ratio 32.2). RAMP_B fell 681 ns after RAMP crossed half the supply and DONE rose 622 ns after that (scratch copy of the delay bench with inner nodes). RAMP_B's pull-down is now an lvt nfet 0.84/0.5 and DONE's pull-up an lvt pfet 1/1, and the delay is 833 ns (ratio 15.6, `make test`).

**The rail fault was no longer caught.** Its patch changed only the schematic, which the whole-macro configuration no longer simulates once the detector is drawn (`signoff run signoff/thorac.toml`: no item of idle_current went from pass to fail). The patch now leaves the pull-down's drain off the rail in both the schematic and the layout script. LVS still matches, and the idle current reads 21.4 uA.

**The trim units share the reference row.** The five trim units (XMT1 to XMT5) are drawn from the same leg cell as the diode units and sit between the twentieth diode unit and the copy, in the row's orientation, so the dummies stay at the row's ends. We kept the copy last because its drain rises to TRIG_A in metal1 and would short to the REF bar anywhere else. The trim units' drains cross the bar in metal2 instead and join on a TRIM_D track at the height of REFS, which is free right of the diode units. The switch (XMTS) follows the right dummy. Its source leaves its guard ring on the left, away from the gate's stub, and its gate rises to a TRIM track at the height of RAIL that runs to the TRIM pin on the right edge, so the channel needs no new track. The block grows from 1938 to 2303 um2. DRC and LVS passed on the first build, and no layout failure was met. The planted fault trim_switch_grounded ties the switch's gate to VSS in the schematic and in the layout, still matches in LVS, and leaves a step under 1 uV at every corner, so trim_step catches it (`signoff run signoff/thorac_detector.toml -j 2`).

The extracted step is within 1 mV of the schematic's at every corner, and with TRIM low the extracted trip stays within a millivolt of its value before the trim was drawn. The extracted figures come from `signoff sim signoff/thorac_detector.toml trim_step detector_trip --corner tt,ss_cold,ff_hot,fs_hot,sf_cold -j 2`, and the schematic ones from the same trim_step bench in a scratch configuration that has no layout for the detector.

| | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| Step, extracted (mV) | 86.2 | 81.1 | 100.1 | 96.4 | 123.6 |
| Step, schematic (mV) | 86.9 | 82.0 | 100.5 | 96.6 | 124.6 |
| Trip with TRIM low, extracted (V) | 0.531 | 0.642 | 0.417 | 0.590 | 0.595 |

Magic extracts about 9.5 fF between the plates of the kit's MIM cell beside the device itself, which may count the plate overlap twice and make the extracted delay about 4 % long. The detector's layout leaves room in its eight-track channel and between the mirror units, so it could be made smaller.

**The logic is drawn in inverter columns.** Its 47 devices stand in 25 columns, each a P device over an N device, and most columns share one gate net, as in the detector's inverter columns. Neighbours in a row that share a source or drain (the NOR and NAND stacks and the parallel pfets of the set gate) are joined in metal1 across the gap between them, so only gate outputs and inputs reach the channel, where 17 nets share five metal2 tracks. Every device keeps the schematic's size in one finger, the 16/0.5 EN pull-down, the 4/0.5 clear and the two power-up capacitors (a 3/1 nfet on EN_I and an 8/1 pfet on EN_B) included. Nothing in the block is matched. The latch is unbalanced on purpose (its EN_B side is the stronger), so its two NOR gates sit side by side with no common centroid, and the capacitors sit in the column between the latch and the EN output stage.

The block is 88.4 by 32.2 um (2849 um2) and has 271 fF of extracted wiring (`signoff run signoff/thorac_logic.toml`), against the 24 fF that the schematic's estimated loads gave. EN_I carries 25.9 fF, VGATE 20.2 fF, SHDN 17.4 fF and EN 18.5 fF (the capacitors on each net in `signoff extract signoff/thorac_logic.toml thorac_logic`). It has no resistors. The N row is as tall as the 16 um pull-down, so much of it is empty, and most of the wiring is the metal1 lines that climb it. Folding the pull-down and EN's diode into two fingers each would make the row half as tall. DRC passed on the first build. LVS failed once, because the schematic still held its estimated wire loads (CW1 to CW21), which are ideal capacitors. They were removed, as for the other drawn blocks.

On its own bench (logic_step, DONE rising 500 ns after a supply step) RST falls 1.50 ns (ff_hot) to 2.95 ns (ss_cold) after EN rises on the extracted block in the clean-clone CI run of commit 97a44e9. When the logic was first drawn, without the latch check of Runt enable after a supply step (below), it was 1.41 to 2.76 ns, against 0.64 to 1.18 ns on the schematic, which now has no wire loads (`signoff run signoff/thorac_logic.toml`, and `signoff sim` of the same bench with `--schematic`). The burst, step and turn-on benches were rerun at the five corners with the logic extracted (`signoff sim signoff/thorac.toml` with `--samples 0 -j 2`, stopped once those three benches had finished) and compared with the same benches run with `--schematic`, in which the detector and the delay are schematics too and the logic has no wire loads. Their crossing and TRIM variants were not finished in either run. Every figure below meets its row, and the drawn logic adds 2 to 10 ns to the reset after a step and raises the turn-on by 25 to 31 mV. The turn-on shift at tt comes to 58.5 mV, close to the 60 mV stretch goal, where the last `make test` with the schematic logic gave 49.8 mV.

| | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| Turn-on, higher of 60 Hz and 1 kHz (V), extracted logic | 0.603 | 0.725 | 0.466 | 0.635 | 0.712 |
| Turn-on, higher of 60 Hz and 1 kHz (V), schematic | 0.575 | 0.698 | 0.441 | 0.609 | 0.681 |
| Turn-on shift (mV), extracted logic | 58.5 | 66.9 | 41.1 | 40.4 | 90.6 |
| Turn-on shift (mV), schematic | 39.0 | 49.1 | 21.5 | 18.0 | 71.5 |
| Step enable (us), extracted logic | 0.486 | 0.544 | 0.535 | 0.539 | 0.488 |
| Step enable (us), schematic | 0.480 | 0.534 | 0.534 | 0.538 | 0.479 |
| Step reset (ns), extracted logic | 52.2 | 66.1 | 77.6 | 61.0 | 57.1 |
| Step reset (ns), schematic | 46.2 | 56.0 | 75.6 | 59.3 | 48.1 |
| Overlap after step (ns), extracted logic | 2.88 | 3.22 | 4.74 | 5.04 | 2.81 |
| Overlap after step (ns), schematic | 1.53 | 1.38 | 2.99 | 3.15 | 1.18 |
| Least overlap on bursts (ns), extracted logic | 634 | 745 | 476 | 171 | 1170 |
| Least overlap on bursts (ns), schematic | 473 | 526 | 323 | 113 | 751 |
| EN fall on bursts (V), extracted logic | 0.388 | 0.431 | 0.336 | 0.423 | 0.364 |
| EN fall on bursts (V), schematic | 0.389 | 0.433 | 0.337 | 0.440 | 0.365 |

The mismatch rows, the dip, collapse, valley, abort, outrun, chain and idle benches and the model bench have not been rerun with the extracted logic (the idle bench gave 0.262 uA at tt and 0.195 uA at ss_cold before the run was stopped).

**The chain delay missed 5 us at tt with every block extracted.** With all five blocks extracted and the top cell's wire loads (22.5 fF on TRIG_N, The top cell, below), the clean-clone CI of 9208d16 read 5.53 us at tt on the chain bench, where the logic as a schematic gives 3.90 us. The extracted logic's wiring slows every stage. The same CI also missed reset_overlap_turnon and reset_overlap_bursts at sf_cold, because TRIG_N lagged the supply at power-up (0.13 V at a 0.51 V supply) and RST gave an early pulse that ended 7.9 us before EN. We timed each stage with a scratch copy of the chain deck that also saves the logic's inner nodes, at tt with the supply stepped to 0.561 V (all five blocks extracted). The times are from the end of the step to each node's crossing of half the supply.

| Node | Before (us) | After (us) |
|---|---|---|
| TRIG_N falls | 2.06 | 2.08 |
| RST_I rises | 2.49 | 2.48 |
| RST rises | 3.10 | 2.85 |
| CLEAR falls | 3.58 | 3.05 |
| START rises | 3.74 | 3.16 |
| DONE rises | 4.05 | 3.47 |
| EN_B falls | 4.24 | 3.66 |
| EN_I rises | 4.58 | 4.01 |
| EN_O_B falls | 4.97 | 4.32 |
| EN rises | 5.53 | 4.74 |

The slowest steps were the two output stages into their 100 fF loads and CLEAR, so we widened those and kept every device's type and length:

| Devices | Before (um) | After (um) | Reason |
|---|---|---|---|
| XB2P1, XB2P2 (RST pull-up) | 3 | 8 | RST followed RST_B by 0.47 us |
| XB1N (RST_B pull-down) | 0.42 | 1.26 | drives the wider RST pull-up. XB1P stays at 0.42 um, because RST_B's rise ends the reset and is not on the turn-on path |
| XD2P, XD2N (CLEAR) | 0.42 | 1.68 | CLEAR followed RST by 0.48 us into the delay block and 14.5 fF of wiring |
| XB3P, XB3N (EN_O_B) | 0.42, 0.84 | 1.26, 2.52 | drives the wider EN pull-up. The ratio is kept and XB3N is still the standard nfet that the dips need |
| XB4P1, XB4P2 (EN pull-up) | 4 | 6 | EN followed EN_O_B by 0.56 us |
| XR1P1 (reset NOR, TRIG_N input) | 1.68 | 3.36 | raises the gate's threshold, so RST_I starts earlier on TRIG_N's slow fall |
| XMBP3 (detector, TRIG_N pull-up) | 0.42 | 1 | TRIG_N follows the supply at power-up |

We left the latch alone, because its pull-ups and power-up capacitors are sized for the power-up race and the dips. Three variants gained too little to keep. VGATE's pfet in the reset NOR (XR1P2) at 3.36 um moved EN by under 2 ns. The EN pull-up at 12 um gained another 20 ns but puts more gate on SHDN, whose fall after the step kick sets the step enable at ff, 70 C, 1.98 V with passives high (0.98 us against 1 us). A CLEAR inverter with only its nfet widened gave the same time as both.

**An 8 um EN pull-up made the latch let go after a fast dip.** With the EN pull-up at 8 um the chain read 4.66 us at tt, and every other row kept its limit, but the fast-dip bench at fs_hot gained a new breach. On the recovery from the 10 and 20 us dips, the latch set while SHDN was still falling from the step kick (0.76 V on a 1.98 V supply). EN rose, and VGATE ended SET about 5 ns later, before EN_I could hold the latch against the clear device on SHDN. EN dropped for 3 ns, fell again with RST and came back after a second reset, and the bench read the 3 ns drop as an enable with no reset (scratch copy of the fast-dip deck with the logic's inner nodes saved, fs_hot). With the EN_O_B inverter back at its old size and the pull-up at 8 um, the same happened on the 5 us dip. The fast-dip bench at the five corners gave:

| EN_O_B inverter | EN pull-up | Chain at tt | Fast dips |
|---|---|---|---|
| 0.42, 0.84 um | 4 um | 4.95 us | the CI's breaches at fs_hot and ss_cold |
| 1.26, 2.52 um | 8 um | 4.66 us | enable with no reset at fs_hot, dips 3 and 4 |
| 0.42, 0.84 um | 8 um | 4.77 us | enable with no reset at fs_hot, dip 2 |
| 1.26, 2.52 um | 4 um | 4.85 us | the CI's breaches at fs_hot and ss_cold, without its enable with no reset at ss_cold |
| 1.26, 2.52 um, kept | 6 um, kept | 4.74 us | the same |

The chain figures are the chain bench at tt and the fast dips come from `signoff sim signoff/thorac.toml fastdip` at fs_hot and ss_cold. The second and the kept rows were run at all five corners, and the other two at fs_hot and ss_cold only. The kept sizes give exactly the CI's breaches at tt, ff_hot, fs_hot and sf_cold, and at ss_cold only the supply's return with EN high. This race is the same one that the fast dips exposed before (Dips of the supply, above), so a faster EN path needs the fast-dip bench at every corner. Both blocks keep their areas, because the logic's rows were already as tall as its 8 um power-up capacitor and 16 um pull-down and the detector's P row as tall as its 1 um rail pfet. `signoff run signoff/thorac_logic.toml -j 2` and `signoff run signoff/thorac_detector.toml -j 2` end SIGNOFF PASS (handover 1.45 to 2.84 ns against 1.41 to 2.76 ns in the CI, trips and trim steps within 0.03 mV of the CI's, both detector faults caught).

The figures below are from `signoff sim signoff/thorac.toml chain --corner tt,ss_cold,ff_hot,fs_hot,sf_cold -j 1`, `signoff sim signoff/thorac.toml turnon step dip fastdip outrun abort collapse valley idle --corner tt,ss_cold,ff_hot,fs_hot,sf_cold --samples 0 -j 2`, `signoff sim signoff/thorac.toml bursts --corner sf_cold -j 1` and `signoff sim signoff/thorac_crossings.toml step -j 1`, after `make layout`, with all five blocks extracted. Before is the clean-clone CI of 9208d16.

ROWS_TABLE

**The rectifier is mostly its bias resistor.** The 9.4 mm of res_xhigh_po is drawn as one snake of 94 strips in one guard ring, and it takes 8232 um2 of the block's 10214 um2 (104 by 98 um). The devices sit in two rows above it: the switch, the comparator pair and the bridge's pfets on top in two wells (VDD for MB and MC2, RAW for MC1 and the bridge), and the mirror and the bridge's nfets below. MC2 is four fingers of MC1's 4/1 unit and sits beside it in the same orientation, and the mirror's two 4/2 halves sit side by side under them. The bridge and the switch are split into fingers of 4 and 5 um with full contact rows, and each drain finger reaches its metal2 bar through three via1, because the bridge carries the load's 90 uA and a few hundred uA while the storage capacitor charges. Magic extracts 110 fF of wiring, the largest parts being RAW to VSS (23 fF), MIRROR to VSS (12 fF) and AC_P to AC_N (10 fF).

We met three layout failures on the way. LVS first refused the schematic's estimated wire loads as ideal elements, and they are gone now that the block is drawn. The script then saved its cell as a .mag beside the GDS, and the next build loaded that file and drew over it, so cuts that had been taken out of the script stayed in the GDS (Magic's log says "Can't place a cell on an exact copy of itself"). The script now writes only the GDS. The remaining DRC errors were via2 cuts on metal1-to-metal2 hops that have no metal3 above them (m3.1, m3.4, m3.6), and via1 at the ends of the diode stubs without 0.03 um of metal on one side (m2.5, via.5a), so those hops now get via1 alone and the stubs run 0.16 um past the via's centre.

The block alone draws 0.134 nA from 1.8 V with the harvester at rest at tt, against 0.103 nA for its schematic (`signoff run signoff/thorac_rectifier.toml -j 2`, extracted, and the same bench with `signoff sim --schematic`). Its schematic draws 12 nA at ff_hot and 43 nA at fs_hot, so the row holds the plan's 20 nA at tt alone.

**The drawn rectifier's drop is 10 to 18 mV higher.** At 100 uA from a DC input the extracted block drops 0.137 V at ff_hot_low and 0.128 V at ss_hot_high, against 0.119 V and 0.112 V for the schematic, so crossing_rectifier_drop still meets its 0.15 V with 13 mV to spare (`signoff sim signoff/thorac_crossings.toml rectifier -j 2`, with and without `--schematic`). RAW is the same in both, and the extra drop lies across the switch, whose gate BLOCK settles at 0.349 V instead of 0.216 V at ff_hot_low and stays there to 2 ms. Wiring capacitance can't move a DC point. A scratch copy of the schematic with the bridge, the switch and MC2 written as separate 4 and 5 um fingers gives the extracted drop and BLOCK in every printed digit, so the shift comes from the kit's models, which are binned by width and treat a 5 um finger differently from a 20 um device. The schematic still gives each device as one instance, so a `--schematic` run reads the lower drop.

The macro's rows that the rectifier feeds move as below. The extracted figures come from `signoff sim signoff/thorac.toml rectifier reverse idle --corner tt,ss_cold,ff_hot,fs_hot,sf_cold --samples 0 -j 2` with the detector, the delay and the rectifier extracted. The schematic drop and reverse current come from the same command for rectifier and reverse with `--schematic`, and the idle current before the rectifier was drawn from doc/records/idle_current.md. Every row stays within its limit. The drop is also the figure of our rectifier bench in signoff/thorac.toml, which has no row of its own. The extracted rows of the table were made with the strip layout, and the same command with the snake and all five blocks extracted gives them again in every printed digit.

| | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| Drop at 100 uA, extracted (V) | 0.117 | 0.118 | 0.126 | 0.134 | 0.119 |
| Drop at 100 uA, schematic (V) | 0.104 | 0.108 | 0.109 | 0.115 | 0.113 |
| Reverse current, extracted (uA) | 0.225 | 0.174 | 0.591 | 0.519 | 0.174 |
| Reverse current, schematic (uA) | 0.225 | 0.174 | 0.583 | 0.493 | 0.174 |
| Idle current, rectifier extracted (uA) | 0.260 | 0.194 | 0.634 | 0.628 | 0.194 |
| Idle current, rectifier schematic (uA) | 0.262 | 0.195 | 0.635 | 0.598 | 0.195 |

At tt the turnon bench with the rectifier extracted gives turn-on voltages of 0.542 and 0.595 V and a shift of 52.7 mV from 60 Hz to 1 kHz, against 49.8 mV in the last `make test` with the rectifier as a schematic, so the stretch row's 60 mV keeps 7 mV (`signoff sim signoff/thorac.toml turnon --corner tt --samples 0 -j 1`). With the snake and all five blocks extracted, `signoff sim signoff/thorac.toml turnon --corner tt --samples 0 -j 2` gives 0.544 and 0.602 V and a shift of 58.6 mV, which keeps 1.4 mV of the stretch row. The turnon bench at the other corners and the bursts bench were not run with the extracted rectifier.

**Long resistors are drawn as snakes.** We first drew the rectifier's XRC1 as 94 strips of 100 um and the shutdown detector's XR1, XRF and XRK as 20 strips each, joined in series by metal1. Magic extracts every strip as its own sky130_fd_pr__res_xhigh_po_0p35, and the kit models that device as a subcircuit with a voltage-dependent body, two head resistors and two capacitors. The 154 strips added 150 nodes to the netlists, each strip's subcircuit brought two inner nodes and a nonlinear body of its own, and a step run at tt with all five blocks extracted took 188 s against 25 s with all five as schematics. Each of these resistors is now one snake from the kit's generator (`snake 1` with `nx 94` or `nx 20`), which Magic extracts as a single device, and the metal joins are gone. We draw the strips 99.86, 54.82 and 58.82 um long because Magic adds about 1.2 um for the two ends and 0.13 um for each bend, and the extracted lengths are 9400.13 um for XRC1, 1100.07 um for XR1 and XRF and 1180.07 um for XRK. Note that the generator takes a snake's end contacts only up to li, so the scripts add the mcon and metal1 that a plain strip has. The generator stacks several snakes in one ring only end to end, and XRF and XR1 now have guard rings of their own beside XRK's. The shutdown detector grows from 4130 to 4170 um2 with the two extra ring sides. The rectifier shrinks from 10374 to 10214 um2. Both blocks end SIGNOFF PASS (`signoff run signoff/thorac_rectifier.toml -j 2` and the same for signoff/thorac_shutdown.toml), with the least hysteresis still 23.1 mV at ss_cold.

The times below are ngspice's wall time for the tt run of the step bench on one thread, on a machine shared with other runs. Each run is the deck that `signoff sim signoff/thorac.toml step --corner tt` writes, with each block's netlist taken from its schematic or from `signoff extract signoff/thorac.toml` before and after the change. With all five blocks extracted, the whole command with `-j 2` now takes 1 min 28 s for its six runs, as long as it takes with `--schematic` (1 min 27 s).

| Blocks extracted | Strips (s) | Snakes (s) |
|---|---|---|
| None | 24.6 | 24.6 |
| Rectifier | 111.3 | 28.1 |
| Shutdown detector | 77.3 | 24.4 |
| All five | 188.3 | 28.4 |

The extracted netlists (`signoff extract signoff/thorac.toml`) hold the counts below. Nodes include the ports but not the two inner nodes of each resistor's kit subcircuit, and the rectifier's devices are its fingers.

| Block | Nodes | Devices | Wiring capacitors | Wiring |
|---|---|---|---|---|
| thorac_rectifier, strips | 101 | 129 | 255 | 182 fF |
| thorac_rectifier, snake | 8 | 36 | 24 | 110 fF |
| thorac_shutdown, strips | 64 | 67 | 185 | 83 fF |
| thorac_shutdown, snakes | 7 | 10 | 19 | 45 fF |

**The snakes brought the step enable back under 1 us at the fast, hot crossing.** With the shutdown detector in strips, crossing_step_enable read 1.038 us at ff, 70 C, 1.98 V with passives high, against 0.900 us for the schematic. The step kick lasts as long as LAG trails VDD, and both LAG's own wiring and the 14 fF on XRK's strip joins slowed LAG. With the snakes the row reads 0.981 us (`signoff sim signoff/thorac_crossings.toml step --corner ff_hot_passives_high -j 2`, all five blocks extracted, and the same command with `--schematic`). LAG still carries 10.7 fF of wiring, 6.6 fF of it to VSS, and a scratch copy of that run's netlist without those capacitors gives 0.902 us, so LAG's wiring makes up the rest of the difference from the schematic. About 3.1 fF of it comes with the kit's MIM cell, because Magic extracts 2.6 fF between the plates and 0.5 fF from the top plate to the substrate on a bare 5 by 5 um cell. The row keeps 19 ns, and we left LAG's wiring as drawn. LAG's metal2 track crosses the whole row, from the capacitor at the left to XMP and XRK at the right, so moving XRK's ring and XMP to the left would be the next step if more margin is needed. At the other four crossings the step enable reads 0.339 to 0.797 us (`signoff sim signoff/thorac_crossings.toml step -j 2`).

## The top cell

The top cell (layout/thorac_por.tcl) reads the five blocks from their GDS files in build/gds and takes each block's outline and pin boxes from its own cell, so a redrawn block moves its wiring with it. The detector has its TRIG_N pin at its right end and its VGATE pin at its left, while the logic has the two 3.4 um apart, so one of the two nets must run the detector's length. We keep TRIG_N short, because it lies on the turn-on path, and let VGATE run, because it only follows EN, to end RST and to turn the detector's rail off, where a few fF cost little. The logic is therefore mirrored and placed under the detector's right end, with its TRIG_N pin under the detector's, across a channel of five metal4 tracks. The delay, also mirrored, sits under the logic across a channel of three tracks, where its START, CLEAR and DONE pins need the least sideways jog in total (the median of the three positions that would line up one pin with the logic's). The rectifier takes the top left and the shutdown detector the top right, with its SHDN pin straight over the logic's. The space left of the detector, the logic and the delay is empty. Each signal leaves its block on a via2 on the pin and runs in metal3 to its track, and the detector's side pins first leave in metal2 to a via just outside the outline. A wire that crosses a block must stay 0.5 um clear of that block's own metal3 and metal4 (the MIM capacitors of the delay and the shutdown detector, the rectifier's AC tracks and the detector's one metal3 drop), and the script stops with an error where a wire would come closer.

VSS runs along the bottom edge and VDD along the top, each a 2 um strap of metal4 with a 2 um metal3 spine up the left side. A block's rail leaves the block in its own metal1 to a 2 um stack just outside its outline (25 via1 and 16 via2 cuts, and 16 via3 cuts where it goes on to metal4), and 1 um of metal4 joins the stack to the spine through 8 via3 cuts. The VSS stacks of the logic and the delay lie on their right, since both are mirrored, and reach straight down to the bottom strap. The shutdown detector's VDD rises in metal3 on its right to the top strap, and the rectifier's on its left. We sized the rectifier's whole path for 1 mA, against the load's 90 uA DC and a few hundred uA while the storage capacitor charges, with the limits at 90 C that the PDK's technology LEF gives (sky130_fd_sc_hd, DCCURRENTDENSITY of each layer): 2.8 mA/um of metal1, 6.8 mA/um of metal3 and metal4, 0.29 mA a via1 cut and 0.48 mA a via2 or via3 cut. The narrowest piece is the rectifier's own VDD rail, 0.515 um of metal1 (1.4 mA), and the script stops if a redrawn rectifier's supply pins come out narrower than 0.36 um. The AC pins take four via3 cuts each (1.9 mA) up to 1 um of metal4, which runs to the right edge over the shutdown detector.

Every pin is on metal4 at the cell's edge. AC_P, AC_N, RST, EN and TRIM end in 2 um stubs on the right edge, and VDD and VSS are the full-width straps. The LEF is written with `lef write -hide -pinonly`, so its pins are exactly those boxes and every other shape lies under an obstruction. Magic's plain `lef write` made each pin the whole wire from its block to the edge, which would let a router land on RST in the middle of the macro. The macro is 182.6 by 193.8 um (35391 um2). The res_xhigh_po implant (urpm) covers 11217 um2 of it, 32 %: 7893 um2 in the rectifier's bias, 2922 um2 in the shutdown detector's three resistors, 341 um2 in the detector and 62 um2 in the delay (KLayout on build/gds/thorac_por.gds).

We met three layout failures, and the floorplan above is the third. LVS first refused the top schematic as it stood, because CW1 to CW6 are ideal capacitors. The thorac and thorac_crossings configurations still simulate the blocks one by one with spice/thorac_por.spice as the top and need those estimates, so `make layout` writes a copy without them (build/lvs/thorac_por.spice), and the whole-macro configuration compares the layout with that copy and the five block schematics. The first floorplan had the logic and the delay on the bottom row, the rectifier on the left of the top row and the shutdown detector on the right. SHDN then ran about 140 um along the channel beside RST, and the whole-macro extraction gave 14.5 fF between the two, on a node that is pulled up through 8 MOhm. The second moved the shutdown detector over the detector's left end, which cut that coupling to 2.9 fF. But TRIG_N still ran from the detector's right end to the logic's left end, and START, CLEAR and DONE crossed from the delay, right of the logic, to the logic's left half. With every block extracted, the clean-clone CI of 9208d16 then missed chain_delay_tt (5.53 us at tt) and the turn-on and burst overlaps at sf_cold. There TRIG_N rose so slowly behind its 22 fF at power-up that RST gave an early 1 us pulse, which ended 7.9 us before EN rose. In the third floorplan SHDN drops in one metal3 column from the shutdown detector to the logic, and RST takes the channel's lowest track, so the two run side by side only from the logic's pins to that track (2.0 fF between them). DRC passed at the first check of each floorplan.

The estimated wire loads in spice/thorac_por.spice stand for the top cell's wiring when the blocks are simulated one by one. We take each net's wiring as its total capacitance in the whole-macro extraction less its totals in the extractions of the two blocks that it joins, summing every capacitor on the net (`signoff extract signoff/thorac_por.toml --to DIR` and `signoff extract signoff/thorac.toml --to DIR2`). Each estimate is the larger of the first estimate and that wiring, rounded up to 0.5 fF. The second floorplan's column comes from the same commands on the GDS of its script (layout/thorac_por.tcl at 9208d16) with the same blocks. The third floorplan takes 55 fF off TRIG_N, START, CLEAR and DONE together and adds 8.5 fF to VGATE, which now runs about 107 um along the channel. RST and EN, which now leave the logic close to the right edge, carry 14.2 and 26.3 fF in the whole-macro extraction, against 33.8 and 33.5 fF before.

| Net | First estimate (fF) | Second floorplan's wiring (fF) | Whole macro (fF) | Blocks (fF) | Top cell wiring (fF) | Estimate (fF) |
|---|---|---|---|---|---|---|
| TRIG_N (CW1) | 2 | 22.05 | 9.94 | 5.28 | 4.66 | 5 |
| VGATE (CW2) | 3 | 4.76 | 45.32 | 32.10 | 13.22 | 13.5 |
| START (CW3) | 2 | 16.82 | 10.37 | 5.87 | 4.50 | 4.5 |
| CLEAR (CW4) | 2 | 14.50 | 10.85 | 7.09 | 3.75 | 4 |
| DONE (CW5) | 2 | 18.73 | 11.59 | 7.12 | 4.46 | 4.5 |
| SHDN (CW6) | 2 | 9.08 | 37.01 | 30.46 | 6.56 | 7 |

With these estimates and every block extracted one by one, the chain delay at tt is 5.04 us (`signoff sim signoff/thorac.toml chain --corner tt,ss_cold,ff_hot,fs_hot,sf_cold -j 2`). It was 5.53 us with the second floorplan's estimates and 4.94 us with the first, so the floorplan alone left chain_delay_tt 40 ns over its 5 us. With the logic's turn-on stages and the detector's TRIG_N pull-up widened (The drawn blocks, above) the row read 4.30 us in the clean-clone CI run of commit 82ae32d and left signoff/pending. With the latch check (Runt enable after a supply step, below) it reads 4.42 us in the clean-clone CI run of commit 97a44e9. Most of the delay is in the extracted logic's own wiring, since the same deck gave 3.90 us with the logic as a schematic. The same run gives 7.04 us at ss_cold, 2.73 us at ff_hot, 2.18 us at fs_hot and 13.80 us at sf_cold, within the other corners' 20 us. At sf_cold the early RST pulse is gone. `signoff sim signoff/thorac.toml turnon bursts --corner sf_cold -j 2` gives a least overlap of 1210 ns on turn-on and on the bursts (reset_overlap_turnon and reset_overlap_bursts, met), against -7921 and -7920 ns with the second floorplan's estimates, and turn-on voltages of 0.712 V at 1 kHz and 0.621 V at 60 Hz.

The whole-macro configuration ends SIGNOFF PASS (`signoff run signoff/thorac_por.toml -j 2`, whole macro extracted) and took 4.9 minutes on two cores, against 48 minutes while the rectifier's and the shutdown detector's resistors were still strips joined in metal. Its planted fault, delay_vss_unstrapped, leaves the delay's VSS stack out. Magic's extraction still joins the delay's VSS to the macro's through the substrate, and signoff's LVS reports a device of the delay that reaches the rest of its net only through the substrate, so lvs fails. The figures below are from the clean-clone CI run of commit 97a44e9, with the latch check of Runt enable after a supply step (below) in place (same configuration, whole macro extracted). The forced-latch step figures agree with the plain ones within 0.1 ns. EN rises once after the step at every corner.

| | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| Turn-on at 1 kHz (V) | 0.599 | 0.719 | 0.464 | 0.634 | 0.706 |
| Turn-on at 60 Hz (V) | 0.543 | 0.656 | 0.425 | 0.594 | 0.619 |
| Turn-on shift (mV) | 55.3 | 62.8 | 39.2 | 39.7 | 87.3 |
| Least overlap on turn-on (ns) | 816 | 1029 | 632 | 604 | 1569 |
| Step enable (us) | 0.513 | 0.566 | 0.586 | 0.591 | 0.506 |
| Step reset (ns) | 71.3 | 66.1 | 128.4 | 98.9 | 57.4 |
| Overlap after step (ns) | 5.81 | 3.59 | 6.76 | 7.41 | 3.17 |

With the second floorplan the same configuration gave a turn-on shift of 63.9 mV at tt and a least overlap on turn-on of 620 ns there, and its step enable was 0.575 us at tt. The shift at tt on the whole macro is now under the 60 mV stretch goal.

At tt the blocks extracted one by one with these estimates come close to the whole macro. `signoff sim signoff/thorac.toml turnon step --corner tt --samples 0 -j 2` gives turn-on voltages of 0.603 V at 1 kHz and 0.544 V at 60 Hz, a shift of 59.2 mV, a step enable of 0.519 us and a reset of 55.0 ns. The other rows of signoff/thorac.toml and signoff/thorac_crossings.toml have not been rerun with these estimates.

## Runt enable after a supply step

With every block drawn, a 10 ns supply step gave a reset, an EN that rose and fell again with the supply at its full value, a second reset and only then the EN that stayed. It happened at tt, ff_hot and fs_hot, at five of the eight supply and temperature crossings of ss and ff in signoff/thorac.toml and at three of the five crossings of signoff/thorac_crossings.toml, in the plain and the forced-latch case. At tt the first EN reached 1.5 V before it fell. The step bench read the first EN rise and the reset before it, so the runt passed as the enable. It now counts EN's rises, requires one rise that stays high to the end of the run (rows step_single_enable, crossing_step_single_enable and macro_step_single_enable, with their forced-latch twins), and reads the enable delay and the reset on that rise. Read that way, the step enable at ff, 70 C, 1.98 V with passives high was 1.045 us, over the 1 us limit (`signoff sim` of the step bench on the three configurations at all their corners, before the change).

The cause is the end of the step kick. LAG reaches the kick pfet's threshold slowly, so SHDN falls over a few hundred ns (at tt from 1.45 V at 450 ns to 0.27 V at 800 ns). RST's NOR lets RST rise at about half the supply on SHDN, but the latch's 4/0.5 clear holds EN_I down until SHDN is near 0.5 V. At tt DONE came about 45 ns after RST, with SHDN at 0.68 V, and EN_I stopped at 0.83 to 0.87 V. EN's buffer switches at about 0.78 V of EN_I at 1.8 V and tt, while EN_B stays low without SET only above about 0.90 V (DC sweeps of the two gates, scratch decks on the kit's models). So EN rose, VGATE ended RST_I and with it SET, EN_B went high again and the latch dropped. This is the race that the 8 um EN pull-up met after a fast dip (The drawn blocks, above). We plotted EN_I, EN_B, SET, DONE, SHDN, VGATE and RST_I at tt and ff_hot from copies of the bench's deck (the plots are not committed).

The fix makes SET last until the latch holds by itself. EN_H is a copy of EN_B's gate with its pull-down halved, two standard 0.42/0.15 nfets in series against one 1.26 um pfet, for EN_B's one nfet against two 1.68 um pfets in series. VGATE is a NOR of VG_B and EN_H, so RST_I, and SET with it, stays high until EN_I stands far enough over EN_B's threshold. Both gates are made of the same device types, so the margin holds over the N/P skew. In DC sweeps of EN_I at 0.45 to 1.98 V at the five corners, EN_B is under 0.31 of the supply wherever VGATE passes half of it. At 0.45 V in the fs section VGATE cannot rise, but there EN_B stays at 0.88 of the supply with EN_I at the rail, so the latch cannot hold either. Two candidates failed in the same sweeps. A copy of EN_B's gate without the halving put VGATE's switching point within a few mV of EN_B's, with EN_B still near half the supply there. A higher threshold for EN's own buffer (a series pair of 6.72 um pfets against a 0.84 um nfet) still decoded EN_I under EN_B's threshold at ss_cold and fs_hot, and it would slow EN at the trip.

With the latch check EN rises once after the step at every corner and crossing, and the reset lasts until the latch holds (tables in The top cell and Crossings). Other figures moved as follows in the clean-clone CI run of commit 97a44e9, against that of 82ae32d, all five blocks extracted. The least overlap on the turn-on grew from 174 to 606 ns (fs_hot), the chain delay at tt from 4.30 to 4.42 us, the reset after the abort bench's step from 48.7 to 71.5 ns, and the current from 1.8 V with the harvester at rest at ff_hot from 0.748 to 0.784 uA. The fast-dip bench's EN levels as the supply comes back through 0.2 V moved by 2 mV at most at the five corners (`signoff sim signoff/thorac.toml fastdip` on the netlists before and after, side by side). The logic grew from 22 to 25 columns and from 2522 to 2849 um2. The macro keeps its outline and pins, and the top cell's wiring on the six nets of the estimated wire loads is unchanged (whole-macro extraction before and after).

## Crossings

Each block's shortest bench runs at the crossings that the specification's ranges allow, with all five blocks extracted (`signoff run signoff/thorac_crossings.toml`, part of `make test`). Every block worked and met its rows there. The figures below are from the clean-clone CI run of commit 97a44e9. EN rises once after the step at every crossing.

| Crossing | Trip (V) | V_sd (V) | Delay ratio | Rectifier drop (V) | Step enable (us) | Step reset (ns) | Overlap after step (ns) | EN fall on a 25 us collapse (V) |
|---|---|---|---|---|---|---|---|---|
| ss, 0 C, 1.62 V | 0.642 | 0.447 | 15.6 | 0.118 | 0.566 | 65.9 | 3.54 | 0.351 |
| ff, 70 C, 1.62 V | 0.417 | 0.345 | 2.9 | 0.137 | 0.476 | 81.1 | 6.17 | 0.298 |
| ss, 70 C, 1.98 V | 0.561 | 0.390 | 4.8 | 0.128 | 0.796 | 117.9 | 7.92 | 0.321 |
| ss, 0 C, 1.62 V, passives low | 0.653 | 0.459 | 22.3 | 0.119 | 0.336 | 43.6 | 3.53 | 0.387 |
| ff, 70 C, 1.98 V, passives high | 0.403 | 0.332 | 2.6 | 0.126 | 0.979 | 206.9 | 8.22 | 0.274 |

The passives move the delay and the step kick together. With the RST clamp the reset after a step is at least the enable delay at the full supply, so it is shortest where the resistors run low (43.6 ns with passives low at ss, 0 C). Where SHDN is still falling from the kick when DONE comes, RST lasts until the latch holds (Runt enable after a supply step, above), which gives the 206.9 ns at ff, 70 C, 1.98 V with passives high. The lowest EN fall on a collapse, 0.274 V, is at ff, 70 C with passives high, where V_sd is lowest (0.332 V). The skewed conditions are in Skewed process corners, above.

## Behavioural model

The model bench characterises the five blocks at the corner on the same netlists as the other benches, fits the model, compiles it with OpenVAF, and runs the turnon bench's deck on the model and on the transistors. Each of the three delays on the turn-on path (TRIG_N to RST, START to DONE, DONE to EN) is a first-order lag whose time constant is read from a table against VDD, the detector and the SHDN release each get a threshold and a lag whose time constant falls exponentially with the overdrive, and the brown-out has a table of its own against the depth under V_sd. The three ramps of each fit (0.1, 1 and 10 mV/us) bracket the slopes of a 60 Hz and a 1 kHz half-cycle at the trip.

| Corner | Turn-on 60 Hz, model / transistors | Turn-on 1 kHz, model / transistors | model.error_v | Speed-up |
|---|---|---|---|---|
| tt | 0.5420 / 0.5430 V | 0.5913 / 0.5979 V | 6.6 mV | 101.1 |
| ss_cold | 0.6546 / 0.6562 V | 0.7078 / 0.7184 V | 10.6 mV | 118.5 |
| ff_hot | 0.4239 / 0.4247 V | 0.4597 / 0.4635 V | 3.8 mV | 78.9 |
| fs_hot | 0.5932 / 0.5939 V | 0.6316 / 0.6333 V | 1.7 mV | 71.9 |
| sf_cold | 0.6234 / 0.6188 V | 0.6931 / 0.7054 V | 12.3 mV | 99.9 |

The figures are the model bench's in the clean-clone CI run of commit 97a44e9 (transistors: all five blocks extracted). The speed-up is the transistors' wall time over the model's for the same turnon deck in that run, each on one thread, while other benches shared the machine, so it varies from run to run (45 to 79 in the model fit of `make records`).

At 0.5 V and tt the logic is slower than the delay block itself: TRIG_N to RST takes 1.07 us and DONE to EN 1.53 us, against 0.34 us from START to DONE (model bench's characterisation decks at tt, schematic logic and extracted delay). So the logic's delays belong in the model as much as the RC delay does.

**EN stalled at half the supply in the model.** The first latch had only a set and a clear term. Once EN rose far enough to raise VGATE, RST fell, the set term stopped, and EN stayed at 0.4 to 0.6 of VDD (model bench at ss_cold and ff_hot, waveforms plotted against the transistors'). The latch now regenerates to the nearer rail whenever it is neither set nor cleared.

**The rectifier table missed the drops of a turn-on.** The first table held the rectifier's current against its input at drops of 30 to 300 mV. On a 1 kHz half-cycle at tt the drop from the harvester's pins to VDD is 0.5 to 0.7 V while VDD passes the trip (transistor turnon deck with AC_P and AC_N saved, extracted detector and delay, schematic rest), so the model extrapolated there and its VDD ran 75 mV ahead at 120 us. The table now holds the current against VDD (0 to 2 V) and the drop (30 to 600 mV), and from 80 to 200 us of that half-cycle the model's VDD stays within 22 mV of the transistors' (same decks at tt).

**The model's brown-out came early.** With the shutdown detector's lag fitted like the detector's, on SHDN with a 4 fF load, the model's brown-out delay at a 25 us collapse was 50 to 74 % of the transistors', and its EN sagged over several us from V_sd on (`make records-brownout`, first version). Two things were wrong. SHDN drives the logic, and EN falls only once SHDN is well over half the supply, so the fall is now fitted to EN with the logic in NORMAL as the load. And the delay is not monotonic in the overdrive: a deeper drop helps the comparison but leaves less supply. On falling ramps of 1, 3, 10, 20, 30 and 50 mV/us at ss_cold, EN fell at 0.483, 0.472, 0.453, 0.428 and 0.391 V, and not at all on the last (scratch sweep of the characterisation deck, schematic shutdown detector and logic). The fall now reads its time constant from a table of the delay after drops of 5 to 200 mV under V_sd, which falls to a minimum near 50 mV and rises again. The outputs also switch as their states pass 50 %, so EN holds and then snaps as on the transistors. At 25 us the model's delay is now 95 to 99 % of the transistors' (`make records`, model against extracted detector and delay, schematic rest). It still lets EN fall 3.9 us after V_sd on a 10 us collapse at ss_cold, where the transistors keep EN high to 0.25 V. With the resistor-pulled SHDN of the previous shutdown detector the model's delays at 25 us were 107 to 119 % of the transistors'. Once SHDN got its hysteresis and the latch its standard-threshold pull-downs, the model bench fitted release_v on the rising ramps and vsd and the depth table on the falls of the new circuit, and the model's delays at 25 us came within 10 % of the transistors' on the same deck at every corner:

| Corner | V_sd, model (V) | Model | Transistors | Model / transistors |
|---|---|---|---|---|
| tt | 0.3992 | 3.850 us | 3.680 us | 1.046 |
| ss_cold | 0.4461 | 4.885 us | 4.553 us | 1.073 |
| ff_hot | 0.3447 | 3.001 us | 2.950 us | 1.017 |
| fs_hot | 0.4768 | 6.482 us | 6.507 us | 0.996 |
| sf_cold | 0.3775 | 5.270 us | 4.828 us | 1.092 |

The figures come from `python3 -m model.records brownout` on the fits of `signoff sim signoff/thorac.toml model --corner tt,ss_cold,ff_hot,fs_hot,sf_cold -j 3`, with the delay taken from the model's own V_sd for both, and the transistors are the extracted detector and delay with the other blocks as schematics (doc/records/brownout_delay.md). The records are outside CI, and no row depends on the model's brown-out.

**The model kept EN through a short deep dip.** The transistors now lose the latch's state when the supply stays under about 0.2 V for a microsecond, but the model's latch and SHDN release decayed there with time constants of up to 1 ms, so after a 1 us dip to 0.15 V from NORMAL its EN came back with the supply and no reset (scratch deck on the model fitted at tt, waveforms plotted). Both states now fade with a 0.2 us time constant under 0.2 V, through a tanh step 10 mV wide, and the same dip gives a reset and then EN on the recovery.

**EN falls above V_sd at fs_hot.** The model bench reads V_sd at fs_hot as 0.477 V, over the release (0.447 V) and 63 mV over the shutdown bench's 0.414 V. With the supply held at 0.45 V in NORMAL, SHDN stays at 0.03 V, but EN_B charges up over about 17 us while EN_I stays at the supply, and the latch then flips and EN falls (scratch copy of the brown-out characterisation deck at fs_hot, EN_I, EN_B, EN_O_B and SHDN plotted, extracted detector and delay, schematic rest). EN_B's pull-down is the standard-threshold nfet with its gate on EN_I, which loses to its pfet stack's leakage there. So on a 1 ms collapse EN falls 124 us before the supply reaches the shutdown bench's V_sd (`make brownout-record`). EN still comes only after a reset, because the latch clears and the detector must trip again. The model follows this through its own vsd and the slow entries of its depth table at that corner.

**A record read "no enable" at 20 Hz, ff_hot.** The turn-on record first scaled its time step with the period, 1 us at 20 Hz, and stepped over the model's RST pulse of about 0.2 us, so no reset came before EN (`make records-turnon`, first version). Its step is now at most 0.1 us at every frequency.

**The trip noise first read 4.4 mV.** That was the input-referred spectrum integrated to 100 MHz (trip_noise bench at tt, extracted detector), which grows without bound above the detector's bandwidth. The trip_noise bench now divides TRIG_N's integrated output noise by the DC gain from VDD.

**The model's supply stuck at 0.40 V on a collapse at sf_cold.** With the new rectifier, the comparator opens the switch before RAW falls to VDD, so at sf_cold and 0.4 V the fitted table gave more current at a 30 mV drop than at 100 mV. The model extended its first segment to smaller and reverse drops along that slope, so with the harvester at rest it drove about 80 mA into VDD and held the supply at 0.40 V, over V_sd (`make records-brownout`, collapse decks at sf_cold on the model). Under the table's smallest drop the current now falls in proportion to the drop, and the same deck falls to zero with EN low at 0.25 V.
