# Design notes

## Main trade: chain delay against the step delay

The turn-on on a rising half-cycle is the DC trip plus the rise of the supply while the chain from the detector to EN responds. The enable delay after a fast step must still give a reset of at least 20 ns. We measured both on the schematic.

| Quantity | Figure | Run |
|---|---|---|
| Trip of the detector, 0.1 mV/us rise | 0.488 V (0 C) to 0.511 V (70 C) tt, 0.623 V ss_cold, 0.427 V ff_hot | `signoff sim signoff/thorac.toml trip --corner CORNER` |
| V_sd, 0.1 mV/us fall | 0.423 V tt, 0.459 V ss_cold, 0.375 V ff_hot | `signoff sim signoff/thorac.toml shutdown --corner CORNER` |
| Supply step to 30 mV over the DC trip, to RST | 5.5 us | `signoff sim signoff/thorac.toml chain --corner tt` |
| Same step, to EN (the chain delay) | 6.6 us | same run |
| Enable delay block at 0.55 V, tt | 256 ns | `signoff sim signoff/thorac.toml delay --corner tt` |
| Enable delay block at 1.98 V, ff_hot | 28 ns | `signoff sim signoff/thorac.toml delay --corner ff_hot` |
| Enable after a 1.98 V step, whole macro, ff_hot | 0.172 us, with a reset of 170 ns | `signoff sim signoff/thorac.toml step --corner ff_hot` |

Most of the chain delay is the detector answering a supply only 30 mV over its trip, and it is over the plan's 5 us at tt. The turn-on shift from 60 Hz to 1 kHz is 61 mV at tt (`make test`), within the 150 mV limit and just outside the 60 mV stretch, and the 1 kHz turn-on at ss_cold is 0.758 V. Over 100 mismatch samples at ss_cold the turn-on has a mean of 0.777 V and a sigma of 76 mV (`make test`, yield samples), against the plan's 0.75 V and 0.13 V, and the highest is 0.968 V.

The ratio of the delay at 0.55 V (tt) to the delay after a 1.98 V step (ff_hot) is 256 / 28 = 9, within the plan's 30. A signoff row compares only figures of one corner, so the gated row enable_delay_ratio holds the same-corner ratio at every corner (27 at worst, at ss_cold). The delay block alone gives 28 ns at ff_hot, under the plan's 30 ns. The reset width after a step is now set by the step kick in the shutdown detector, not by the delay, and is 170 ns at ff_hot.

## Failures and fixes

Every figure in this section comes from the schematic. A figure marked scratch deck came from a short deck around one block or the top, at tt, with the kit's models; those decks are not committed.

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

The idle current at ff_hot is 3.2 uA (`signoff sim signoff/thorac.toml idle --corner ff_hot`), mostly junction and subthreshold leakage at 70 C. The specification holds the idle current at tt only.
