# Thorac power-on reset and brown-out macro, SKY130

Thorac gives a reset pulse and then an enable each time the rectified supply of a vibration harvester rises through about 0.5 V, and it drops the enable and re-arms when the supply collapses. It is meant for self-timed logic that runs straight from the harvester's storage capacitor with no regulator. The macro contains the full-wave rectifier, so the harvester connects to it directly and the storage capacitor and the logic connect to its VDD pin.

The trip is set by the threshold of an NMOS transistor, not by an RC time constant, so it moves only a little with the harvester's frequency (41 mV from 60 Hz to 1 kHz at tt, `make test`, extracted detector and delay, schematic rest). The detector compares the current of a minimum nfet with a current set by a resistor into nfet diodes, so the trip follows the NMOS threshold in the kit's skewed process sections too. The design carries the power-on reset of Wenck et al., "Scaling Self-Timed Systems Powered by Mechanical Vibration Energy Harvesting", Section 2.2, from 180 nm to SKY130.

## Pins

| Pin | Direction | Description |
|---|---|---|
| AC_P, AC_N | input | harvester terminals, floating |
| VDD | output | rectified supply; connect the storage capacitor and the load here |
| VSS | supply | ground |
| RST | output | reset, high from the trip until after EN has risen |
| EN | output | enable, high in NORMAL |
| TRIM | input | threshold trim strap: VSS for the untrimmed trip, VDD for one step higher |

TRIM is a static strap and must be valid from power-up, so it must not float. Tie it in metal for a whole design, or set it for each die after test with a bond option or a laser-cut link (see Threshold trim). With TRIM on VSS the macro is the untrimmed one.

RST and EN swing from VSS to VDD and are specified with 100 fF each. A signal is high or low against half of VDD. Below 0.2 V nothing has a logic level. There the outputs stay under 0.11 V on a rising supply (RST at fs_hot, 60 Hz) and under 0.06 V while a 25 us collapse passes (turnon and collapse benches of `make test`, waveforms read, extracted detector and delay, schematic rest). A collapse that outruns the brown-out path can leave EN up to 0.54 V over a dead supply (outrun bench at ss_cold), and SHDN clears it as the supply returns, before the next reset.

The macro has been characterised with the standard harvester of the specification: a floating sine between AC_P and AC_N through 1 kOhm and 10 uF in series, peaks of 1.62 V to 1.98 V, a 10 nF storage capacitor and a 20 kOhm load on VDD, from 0 C to 70 C.

## Operation

The macro is a three-state machine.

```
                VDD over the trip                  DONE (enable delay over)
   +---------+  TRIG_N falls, RST rises  +-------+  EN latch set, EN rises   +--------+
   | INITIAL | ------------------------> | RESET | ------------------------> | NORMAL |
   +---------+                           +-------+  VGATE ends RST           +--------+
      ^   ^        VDD under the trip         |                                  |
      |   +-----------------------------------+                                  |
      |                  VDD under V_sd: SHDN clears the latch, EN falls         |
      +--------------------------------------------------------------------------+
```

| State | Supply | RST | EN | Sensing branch | Shutdown detector (SHDN) |
|---|---|---|---|---|---|
| INITIAL | below the trip | low | low | on | high while VDD is under V_sd |
| RESET | above the trip | high | low, then high | on | low |
| NORMAL | above V_sd | low | high | off | low |

On a rising supply the detector's output TRIG_N falls as VDD crosses the trip, and RST rises. RST starts the enable delay, a res_xhigh_po resistor charging a MIM capacitor. When the capacitor crosses its threshold, DONE sets the EN latch and EN rises. VGATE is taken from the EN output two gates later, and it also waits until a copy of the latch's EN_B gate shows that the latch holds without the set. It switches the detector's sensing branch off, holds the delay capacitor empty and ends RST, so RST always falls after EN has risen and after the latch is set for good. On a harvester half-cycle the turn-on voltage (VDD at the EN rise) is the DC trip plus the rise of the supply while the chain from the detector to EN responds, which is why it is higher at 1 kHz than at 60 Hz.

In NORMAL only the shutdown detector watches the supply, and the macro draws its idle current. When VDD falls below the shutdown threshold V_sd, SHDN rises, pulls EN and RST low directly and clears the latch. SHDN is the node that a resistor pulls up against two nfets in series, so below V_sd it follows the supply at every corner, and it drives only nfets that empty EN and RST. The macro is then back in INITIAL with the detector armed, and the next rise of the supply gives a fresh reset before EN. If V_sd happens to lie above the trip, as in some mismatch samples, RST still comes first and EN waits for SHDN to release.

SHDN has hysteresis. A feedback nfet beside the stack holds SHDN low until the supply has fallen to V_sd, and once SHDN rises the supply must come back above the release before SHDN falls again, so every user of SHDN sees one clean edge. On a slow ramp (0.1 mV/us, margin bench, schematic shutdown detector) the two thresholds are:

| Corner | V_sd, falling (V) | Release, rising (V) | Hysteresis (mV) |
|---|---|---|---|
| tt | 0.400 | 0.428 | 28.7 |
| ss_cold | 0.447 | 0.470 | 22.9 |
| ff_hot | 0.345 | 0.380 | 35.0 |
| fs_hot | 0.414 | 0.448 | 33.7 |
| sf_cold | 0.377 | 0.404 | 26.8 |

The release lies at least 36.7 mV under the detector's DC trip at every corner, so a supply that rises slowly through both always releases SHDN before RST starts the enable delay.

A dip to 0.15 V that recovers within a microsecond or two is too fast for SHDN. The latch forgets its set state there, so every EN rise after such a dip follows a fresh RST at every corner. EN itself keeps part of its charge, however, and can still stand over half the supply as the supply comes back through 0.2 V (0.21 to 0.42 V on the fast-dip bench after 2 to 20 us at 0.15 V, tt, ss_cold and sf_cold, schematic rest). EN falls again as the supply recovers, before RST rises, but logic that already works at 0.2 V can see it high for a moment. This is the one row of the macro that is not met.

RST stays high until after EN has risen, so the two overlap on every turn-on. On a harvester half-cycle at tt RST falls 0.81 us after EN rises at 1 kHz and 1.9 us after it at 60 Hz, at least 0.60 us after it at every corner (fs_hot), and after a fast supply step 3.1 to 7.4 ns after it (turnon and step benches of the clean-clone CI run of commit 97a44e9, all five blocks extracted). Logic on VDD must therefore take RST as dominant. Both outputs swing to VDD, which is only about 0.4 to 0.7 V while RST is high (EN rises at 0.425 to 0.718 V over the corners, turnon bench of the same run).

A fast supply step (10 ns to the full supply) is too fast for the shutdown detector's resistor, so a lagging copy of VDD in the shutdown detector (the step kick, 8 MOhm into 50 fF) cuts its nfet stack and holds SHDN high for about 0.4 us, and EN and RST stay low meanwhile. The latch also wakes cleared by design. As the kick ends, SHDN falls over a few hundred ns, and RST rises once SHDN is under about half the supply. DONE comes after the enable delay at the full supply. At tt, ff_hot and fs_hot SHDN is then still high enough for the latch's clear to hold EN_I near half the supply, and EN rises from there, but RST stays high until SHDN has fallen far enough for the latch to hold without the set. EN rises once and stays high at every corner and crossing. The reset lasts 57 to 128 ns over the five corners and 207 ns at the ff, 70 C, 1.98 V, passives-high crossing, RST falls 3.2 to 7.4 ns after EN rises, and EN is high within 0.57 us of the step at ss_cold and 0.98 us at that crossing (step bench of the clean-clone CI run of commit 97a44e9: signoff/thorac_por.toml, whole macro extracted, for the corners, and signoff/thorac_crossings.toml, all five blocks extracted, for the crossings).

![Turn-on on the first half-cycle at tt](turnon.png)

*Turn-on on the first rising half-cycle of the standard harvester at tt, 60 Hz and 1 kHz (`make plots`, from `signoff sim signoff/thorac.toml turnon --corner tt`, all five blocks extracted).*

![Three 1 kHz bursts at tt](bursts.png)

*Three bursts of two 1 kHz cycles with 2 ms gaps at tt; EN falls at 0.386 V in each gap and the macro re-arms (`make plots`, from `signoff sim signoff/thorac.toml bursts --corner tt`, all five blocks extracted).*

![Response to a supply step](step.png)

*Supply step from 0 to the corner's peak in 10 ns at tt, ss_cold and ff_hot; EN rises once and RST falls after it (`make plots`, from `signoff sim signoff/thorac.toml step --corner tt,ss_cold,ff_hot`, all five blocks extracted).*

### Valleys under V_sd

When the load is heavy enough for the supply to fall below V_sd between the half-cycles of a 1 kHz harvester, the macro treats every valley as a brown-out. EN falls in each valley and the next half-cycle gives a full reset before EN rises again, so the logic sees a clean reset twice per cycle. At ss_cold with a 16.5 kOhm load (harvester peak 1.62 V, valleys down to 0.315 V), EN falls at 0.436 V in each valley. On the next half-cycle RST rises at 0.683 V for 1.4 us and EN follows 0.7 us after RST's rise at 0.689 V, so EN is high for about 0.38 ms of each 0.5 ms half-cycle (`signoff sim signoff/thorac.toml valley --corner ss_cold`, extracted detector and delay, schematic rest, waveform read). The valley bench holds this sequence at tt in CI. The integrator must therefore size the storage capacitor so that the supply stays above V_sd (0.46 V at ss_cold) between half-cycles if EN must stay high for the whole burst.

### Brown-out delay

The brown-out delay runs from VDD falling through V_sd to EN falling through half of VDD. It grows as the collapse slows, but the supply then moves little in that time. At 1 ms the supply falls about 0.4 mV/us as it passes V_sd, so a few microseconds in that column are a few millivolts of supply, and a negative figure means that EN fell before the supply reached V_sd.

| Corner | V_sd (V) | 1 ms | 200 us | 50 us | 25 us | 10 us |
|---|---|---|---|---|---|---|
| tt | 0.400 | 7.27 us | 5.61 us | 4.17 us | 3.71 us | 3.91 us |
| ss_cold | 0.447 | 10.05 us | 6.67 us | 4.94 us | 4.62 us | EN high at 0.25 V |
| ff_hot | 0.345 | 6.23 us | 4.91 us | 3.51 us | 2.98 us | 2.53 us |
| fs_hot | 0.414 | -123.95 us | -11.65 us | 3.48 us | 2.99 us | 2.62 us |
| sf_cold | 0.377 | 8.32 us | 6.58 us | 5.10 us | 4.79 us | EN high at 0.25 V |

The columns are the time constant of an exponential collapse from the harvester's peak. The table comes from `make brownout-record` (doc/records/brownout_transistors.md) on the extracted detector and delay with the other blocks as schematics. At fs_hot the latch lets EN fall at about 0.48 V, above V_sd, so the slow collapses there give negative delays. The path keeps up with a 10 us collapse at tt, ff_hot and fs_hot, and at ss_cold and sf_cold EN is still high when VDD passes 0.25 V. A much faster collapse (the outrun bench uses a 1 us time constant) outruns it at every corner, and the macro then relies on the drain diodes and on SHDN at the next rise. The Verilog-A model's delays at a 25 us collapse are 100 to 109 % of the transistors' on the same deck, and it also keeps EN high to 0.25 V on a 10 us collapse at ss_cold and sf_cold (`make records-brownout`, doc/records/brownout_delay.md).

## Threshold trim

TRIM raises the detector's DC trip by one step. The detector trips where half the sensing current equals the current of one copy unit of its reference mirror. TRIM switches five more copy units in beside the first through an lvt nfet, so the sensing device must then pass six times the current, and the trip rises by about the subthreshold slope times log10(6). The step is larger at sf_cold, where the mirror pair sets the trip. With TRIM on VSS the switch is off, and the untrimmed trip moves by 0.5 mV at most.

| Corner | DC trip, TRIM low (V) | DC trip, TRIM high (V) | Step (mV) | Turn-on with TRIM high, 60 Hz and 1 kHz (V) |
|---|---|---|---|---|
| tt | 0.531 | 0.617 | 86.2 | 0.621 to 0.648 |
| ss_cold | 0.642 | 0.723 | 81.1 | 0.728 to 0.759 |
| ff_hot | 0.417 | 0.517 | 100.1 | 0.519 to 0.537 |
| fs_hot | 0.590 | 0.686 | 96.4 | 0.687 to 0.703 |
| sf_cold | 0.595 | 0.719 | 123.6 | 0.725 to 0.759 |

The trips and steps come from the trim_step bench on the extracted detector (`signoff sim signoff/thorac_detector.toml trim_step detector_trip`), and the turn-ons from the turnon bench with TRIM tied to VDD (`signoff sim signoff/thorac.toml turnon --at trim=1`, extracted detector and delay, schematic rest). With TRIM high the macro keeps its sequence and its step figures at every corner (rows turn_on_trim and step_trim in the results table).

A design ties TRIM high for good when its logic needs more supply at its first enable than the untrimmed window gives. Untrimmed, the lowest turn-on over the corners is 0.42 V (ff_hot), and with TRIM high it is 0.52 V, while the highest rises from 0.71 V to 0.76 V (ss_cold).

Set for each die, the trim corrects a die whose trip lies low. The rule is to tie TRIM high when the untrimmed DC trip, measured on a slow ramp at 27 C, lies under 0.50 V. `make trim-record` applies the rule to 100 mismatch samples at tt and keeps the 1 kHz turn-on with TRIM low and with TRIM by the rule (doc/records/trim_record.md, schematic of every block). The rule was not tuned.

| 100 samples at tt | Mean (V) | Sigma (mV) | Lowest (V) | Highest (V) |
|---|---|---|---|---|
| DC trip, TRIM low | 0.531 | 62.4 | 0.418 | 0.671 |
| 1 kHz turn-on, TRIM low | 0.585 | 38.9 | 0.527 | 0.692 |
| 1 kHz turn-on, TRIM by the rule | 0.599 | 29.3 | 0.554 | 0.692 |

34 of the 100 samples were trimmed. Their turn-on rose by 21 to 68 mV, less than the trip step, because a die with a low trip already turns on later than its trip on a 1 kHz half-cycle. The rule lifts the bottom of the spread by 27 mV and narrows it by a quarter, and it leaves the top where it was.

![1 kHz turn-on over 100 mismatch samples at tt, TRIM low and TRIM by the rule](trim_record.png)

## Electrical characteristics

Each figure below is the worst over the corners that its row names, from the last `make test` run. tt is 1.8 V, 27 C, typical; ss_cold is 1.62 V, 0 C, slow devices with passives high; ff_hot is 1.98 V, 70 C, fast devices with passives low; fs_hot is 1.98 V, 70 C, the kit's fs section (slow nfets, fast pfets) with passives low; sf_cold is 1.62 V, 0 C, the sf section with passives high. The voltage of a corner is the harvester's peak. "Extracted detector and delay, schematic rest" means that the detector and the enable delay were simulated from their extracted layouts (capacitance only) and the rectifier, the shutdown detector and the logic from their schematics with junction areas and estimated wire loads. "Model" means the Verilog-A model, fitted at that corner by the model bench.

<!-- characteristics: generated by `make datasheet` (doc/datasheet_table.py) from signoff's spec/table.md and the configurations; do not edit -->
| Parameter | Limit | Worst | Unit | Corner | All corners | Netlist | Run | Status |
|---|---|---|---|---|---|---|---|---|
| Reset then enable on every burst, typical corner (1 = yes) | at least 1 | 1 |  | tt | 1 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Reset then enable on every burst, every corner (1 = yes) | at least 1 | 1 |  | tt | 1 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Enable turn-on voltage at 60 Hz and 1 kHz, core extracted | at least 0.3, at most 0.8 | 0.7184 | V | ss_cold | 0.4247 to 0.7184 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Turn-on shift from 60 Hz to 1 kHz | at most 0.15 | 0.0549 | V | tt | 0.0549 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Turn-on shift from 60 Hz to 1 kHz (stretch) | at most 0.06 | 0.0549 | V | tt | 0.0549 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met (stretch) |
| Share of samples that assert reset, then enable, below 1.05 V on a 1 kHz rising half-cycle | at least 0.98 | 1 |  | ss_cold, mean of 100 samples | 1 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Enable delay after a supply step, core extracted | at most 1 | 0.5662 | us | ss_cold | 0.5662 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Reset pulse width after a supply step, core extracted | at least 20 | 128.53 | ns | ff_hot | 128.53 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Supply at which enable falls, lowest of three 1 kHz bursts | at least 0.25 | 0.3346 | V | ff_hot | 0.3346 to 0.4295 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Bursts, of three, on which the macro re-arms and enables again | at least 3 | 3 |  | tt | 3 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Whole-macro current after enable, 1.8 V DC | at most 1 | 0.2613 | uA | tt | 0.2613 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Whole-macro current after enable, 1.8 V DC (stretch) | at most 0.5 | 0.2613 | uA | tt | 0.2613 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met (stretch) |
| Model turn-on against the extracted core, worst of 60 Hz and 1 kHz | at most 0.04 | 0.0123 | V | sf_cold | 0.0017 to 0.0123 | model against extracted rectifier, detector, delay, shutdown detector and logic | `signoff run signoff/thorac.toml` | met |
| Detector stays tripped from 0.9 V to 2 V (1 = yes) | at least 1 | 1 |  | tt temp=0 | 1 | extracted detector | `signoff run signoff/thorac.toml` | met |
| Enable delay after a supply step, at the crossings | at most 1 | 0.7961 | us | ss_cold temp=70 vdd=1.98 | 0.3427 to 0.7961 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Reset before every enable when 1 kHz valleys dip under V_sd (1 = yes) | at least 1 | 1 |  | tt | 1 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Enables in 6 ms of valleys; more than one shows that the valleys reach V_sd | at least 2 | 12 |  | tt | 12 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Enable turn-on voltage at 60 Hz and 1 kHz with TRIM high | at least 0.4, at most 0.95 | 0.5194 | V | ff_hot trim=1 | 0.5194 to 0.7621 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Reset pulse width after a supply step with TRIM high | at least 20 | 57.28 | ns | sf_cold trim=1 | 57.28 to 128.52 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Reset pulse width after a supply step with the enable latch forced set | at least 20 | 57.29 | ns | sf_cold | 57.29 to 128.53 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Enable rises once after a supply step and stays high, with a reset before it (1 = yes) | at least 1 | 1 |  | tt | 1 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Enable rises once after a supply step with the enable latch forced set and stays high, with a reset before it (1 = yes) | at least 1 | 1 |  | tt | 1 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Enable delay at 0.55 V over the delay at 1.98 V, same corner | at most 30 | 20.785 |  | sf_cold | 2.945 to 20.785 | extracted delay | `signoff run signoff/thorac.toml` | met |
| Reset pulse width after a step that follows a dip just after a reset began | at least 20 | 71.46 | ns | tt | 71.46 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Current drawn from a 1.8 V supply with the harvester at rest | at most 1 | 0.78402 | uA | ff_hot | 0.17389 to 0.78402 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Detector current with the sensing rail on, 1.98 V | at most 50 | 24.005 | uA | ff_hot | 14.851 to 24.005 | extracted detector | `signoff run signoff/thorac.toml` | met |
| Reset then enable, and enable low at 0.25 V, on three exponential collapses of 25 us (1 = yes) | at least 1 | 1 |  | tt | 1 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Supply at which enable falls, lowest of three exponential collapses of 25 us | at least 0.25 | 0.2952 | V | sf_cold | 0.2952 to 0.356 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Collapses, of three, after which the macro re-arms and enables again | at least 3 | 3 |  | tt | 3 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| One exponential collapse of 25 us, every mismatch sample (1 = yes) | at least 1 | 1 |  | ss_cold cycles=1 sample 1 | 1 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Supply at which enable falls on one exponential collapse of 25 us, every mismatch sample | at least 0.25 | 0.3364 | V | ss_cold cycles=1 sample 19 | 0.3364 to 0.3665 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Time from EN's rise to RST's fall on the first half-cycle, 60 Hz and 1 kHz | at least 0 | 605.78 | ns | fs_hot | 605.78 to 5947.6 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Time from EN's rise to RST's fall after a supply step | at least 0 | 3.12 | ns | sf_cold | 3.12 to 7.37 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Time from EN's rise to RST's fall after a supply step with the enable latch forced set | at least 0 | 3.12 | ns | sf_cold | 3.12 to 7.37 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Time from EN's rise to RST's fall, least of three 1 kHz bursts | at least 0 | 604.67 | ns | fs_hot | 604.67 to 1578 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Detector DC trip in the fitted model, typical | at least 0.48, at most 0.55 | 0.5298 | V | tt | 0.5298 | model, fitted at the corner | `signoff run signoff/thorac.toml` | met |
| Detector DC trip in the fitted model, slow and cold | at least 0.57, at most 0.68 | 0.641 | V | ss_cold | 0.641 | model, fitted at the corner | `signoff run signoff/thorac.toml` | met |
| Detector DC trip in the fitted model, fast and hot | at least 0.4 | 0.4166 | V | ff_hot | 0.4166 | model, fitted at the corner | `signoff run signoff/thorac.toml` | met |
| Detector DC trip in the fitted model, fs section, hot | at least 0.4, at most 0.68 | 0.5893 | V | fs_hot | 0.5893 | model, fitted at the corner | `signoff run signoff/thorac.toml` | met |
| Detector DC trip in the fitted model, sf section, cold | at least 0.4, at most 0.68 | 0.5941 | V | sf_cold | 0.5941 | model, fitted at the corner | `signoff run signoff/thorac.toml` | met |
| Model turn-on against the extracted core with TRIM high, worst of 60 Hz and 1 kHz | at most 0.04 | 0.004 | V | tt | 0.004 | model, fitted at the corner | `signoff run signoff/thorac.toml` | met |
| Delay from a supply step to 30 mV over the DC trip to EN, typical | at most 5 | 4.4195 | us | tt | 4.4195 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Delay from a supply step to 30 mV over the DC trip to EN | at most 20 | 12.179 | us | sf_cold | 2.0285 to 12.179 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Detector DC trip on a slow rise minus V_sd on a slow fall | at least 0.05 | 0.07223 | V | ff_hot | 0.07223 to 0.21857 | extracted detector, extracted shutdown detector | `signoff run signoff/thorac.toml` | met |
| SHDN release on a slow rise minus V_sd on a slow fall | at least 0.02, at most 0.05 | 0.02312 | V | ss_cold | 0.02312 to 0.035275 | extracted detector, extracted shutdown detector | `signoff run signoff/thorac.toml` | met |
| Detector DC trip on a slow rise minus the SHDN release on a slow rise | at least 0.02 | 0.036955 | V | ff_hot | 0.036955 to 0.19141 | extracted detector, extracted shutdown detector | `signoff run signoff/thorac.toml` | met |
| Enable still high when a fast collapse passes 0.25 V, so the bench outruns the brown-out path (1 = yes) | at least 1 | 1 |  | tt | 1 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Reset then enable on the harvester's next rise after a collapse that outruns the brown-out path (1 = yes) | at least 1 | 1 |  | tt | 1 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Time from EN's rise to RST's fall on the rise after a collapse that outruns the brown-out path | at least 0 | 603.36 | ns | fs_hot | 603.36 to 1573.6 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Reset before every enable, and enable back after each, on slow dips to five floors around V_sd and its release (1 = yes) | at least 1 | 1 |  | tt | 1 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | met |
| Reset before every enable, and enable low as the supply returns, after four dips to 0.15 V of 2 to 20 us (1 = yes) | at least 1 | 0 |  | tt | 0 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac.toml` | missed |
| Detector stays tripped from 0.9 V to 2 V (1 = yes) | at least 1 | 1 |  | ss_cold_low | 1 | extracted detector | `signoff run signoff/thorac_crossings.toml` | met |
| V_sd on a slow falling supply, at least 0.30 V | at least 0.3 | 0.33196 | V | ff_hot_passives_high | 0.33196 to 0.4588 | extracted shutdown detector | `signoff run signoff/thorac_crossings.toml` | met |
| Enable delay at 0.55 V over the delay at 1.98 V, same corner | at most 30 | 22.307 |  | ss_cold_passives_low | 2.6073 to 22.307 | extracted delay | `signoff run signoff/thorac_crossings.toml` | met |
| Rectifier drop at 100 uA from a DC input | at most 0.15 | 0.13691 | V | ff_hot_low | 0.11825 to 0.13691 | extracted rectifier | `signoff run signoff/thorac_crossings.toml` | met |
| Enable delay after a supply step | at most 1 | 0.9786 | us | ff_hot_passives_high | 0.3362 to 0.9786 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac_crossings.toml` | met |
| Reset pulse width after a supply step | at least 20 | 43.62 | ns | ss_cold_passives_low | 43.62 to 206.92 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac_crossings.toml` | met |
| Reset pulse width after a supply step with the enable latch forced set | at least 20 | 43.62 | ns | ss_cold_passives_low | 43.62 to 206.92 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac_crossings.toml` | met |
| Enable rises once after a supply step and stays high, with a reset before it (1 = yes) | at least 1 | 1 |  | ss_cold_low | 1 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac_crossings.toml` | met |
| Enable rises once after a supply step with the enable latch forced set and stays high, with a reset before it (1 = yes) | at least 1 | 1 |  | ss_cold_low | 1 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac_crossings.toml` | met |
| Time from EN's rise to RST's fall after a supply step | at least 0 | 3.53 | ns | ss_cold_passives_low | 3.53 to 8.22 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac_crossings.toml` | met |
| Reset then enable, and enable low at 0.25 V, on one exponential collapse of 25 us (1 = yes) | at least 1 | 1 |  | ss_cold_low cycles=1 | 1 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac_crossings.toml` | met |
| Supply at which enable falls on one exponential collapse of 25 us | at least 0.25 | 0.2739 | V | ff_hot_passives_high cycles=1 | 0.2739 to 0.3868 | extracted rectifier, detector, delay, shutdown detector and logic, schematic rest | `signoff run signoff/thorac_crossings.toml` | met |
| Enable turn-on voltage at 60 Hz and 1 kHz, whole macro extracted | at least 0.3, at most 0.8 | 0.7191 | V | ss_cold | 0.4247 to 0.7191 | whole macro extracted | `signoff run signoff/thorac_por.toml` | met |
| Time from EN's rise to RST's fall on the first half-cycle, 60 Hz and 1 kHz, whole macro extracted | at least 0 | 604.12 | ns | fs_hot | 604.12 to 5964.9 | whole macro extracted | `signoff run signoff/thorac_por.toml` | met |
| Enable delay after a supply step, whole macro extracted | at most 1 | 0.5908 | us | fs_hot | 0.5056 to 0.5908 | whole macro extracted | `signoff run signoff/thorac_por.toml` | met |
| Reset pulse width after a supply step, whole macro extracted | at least 20 | 57.43 | ns | sf_cold | 57.43 to 128.4 | whole macro extracted | `signoff run signoff/thorac_por.toml` | met |
| Reset pulse width after a supply step with the enable latch forced set, whole macro extracted | at least 20 | 57.43 | ns | sf_cold | 57.43 to 128.4 | whole macro extracted | `signoff run signoff/thorac_por.toml` | met |
| Enable rises once after a supply step and stays high, with a reset before it, whole macro extracted (1 = yes) | at least 1 | 1 |  | tt | 1 | whole macro extracted | `signoff run signoff/thorac_por.toml` | met |
| Enable rises once after a supply step with the enable latch forced set and stays high, with a reset before it, whole macro extracted (1 = yes) | at least 1 | 1 |  | tt | 1 | whole macro extracted | `signoff run signoff/thorac_por.toml` | met |
| Time from EN's rise to RST's fall after a supply step, whole macro extracted | at least 0 | 3.17 | ns | sf_cold | 3.17 to 7.41 | whole macro extracted | `signoff run signoff/thorac_por.toml` | met |
| Time from EN's rise to RST's fall after a supply step with the enable latch forced set, whole macro extracted | at least 0 | 3.17 | ns | sf_cold | 3.17 to 7.41 | whole macro extracted | `signoff run signoff/thorac_por.toml` | met |
| Current drawn from a 1.8 V supply by the rectifier alone with the harvester at rest | at most 20 | 0.13435 | nA | tt | 0.13435 | extracted rectifier | `signoff run signoff/thorac_rectifier.toml` | met |
| Supply at which TRIG_N falls through half the supply on a 0.1 mV/us rising ramp | at least 0.4, at most 0.68 | 0.41715 | V | ff_hot | 0.41715 to 0.64218 | extracted detector | `signoff run signoff/thorac_detector.toml` | met |
| DC trip with TRIM high minus the trip with TRIM low, 0.1 mV/us rising ramp | at least 0.06, at most 0.14 | 0.12361 | V | sf_cold | 0.081087 to 0.12361 | extracted detector | `signoff run signoff/thorac_detector.toml` | met |
| Detector noise referred to the supply at the DC trip, rms estimate from .noise | at most 5 | 0.31288 | mV | fs_hot | 0.079213 to 0.31288 | extracted detector | `signoff run signoff/thorac_detector.toml` | met |
| Delay from the supply's midpoint to DONE's, after a 10 ns supply step | at least 20, at most 500 | 34.378 | ns | ff_hot | 34.378 to 57.519 | extracted delay | `signoff run signoff/thorac_delay.toml` | met |
| SHDN release on a 0.1 mV/us rise minus V_sd on a 0.1 mV/us fall, block alone | at least 0.02, at most 0.05 | 0.02312 | V | ss_cold | 0.02312 to 0.035275 | extracted shutdown detector | `signoff run signoff/thorac_shutdown.toml` | met |
| Time from EN's rise to RST's fall when DONE rises 500 ns after a supply step, block alone | at least 0, at most 20 | 1.4988 | ns | ff_hot | 1.4988 to 2.9462 | extracted logic | `signoff run signoff/thorac_logic.toml` | met |
<!-- end of characteristics -->

### Idle current

| Corner | Current after enable, DC supply |
|---|---|
| tt | 0.262 uA |
| ss_cold | 0.195 uA |
| ff_hot | withdrawn, the drawn macro draws more |
| fs_hot | 0.598 uA |
| sf_cold | 0.195 uA |

The corner figures come from a run of the idle record (`make idle-record`, doc/records/idle_current.md) with the detector and the delay extracted and the rectifier, the shutdown detector and the logic as schematics. The drawn macro draws more than that run at ff_hot, so that figure is withdrawn, and the project holds no record of the drawn macro at ff_hot. At tt every block extracted gives 0.261 uA (row idle_current, clean-clone CI run of commit 97a44e9). The idle bench holds the harvester's peak as DC across AC_P and AC_N through 1 kOhm and averages the current over the last 1 ms of 3 ms after EN. The specification holds it at tt only. At ff_hot and fs_hot most of the rest is junction and subthreshold leakage at 70 C. About 0.22 uA at tt flows through the shutdown detector's 8 MOhm pull-up, and the rectifier draws 25 nA from VDD and its comparator 17 nA from the harvester (the model bench's block currents at tt, schematic rectifier and shutdown detector).

## Behavioural model

model/thorac_por.va is a Verilog-A model for OpenVAF with the same pins as the macro. It covers the rectifier, the detector's trip and response, the shutdown threshold on rising and falling supplies, the three delays of the turn-on path, the latch, and the supply current. Every threshold is a smooth tanh step and every delay is a first-order lag whose time constant depends on VDD, because OpenVAF has no discrete events.

Its parameters come from simulations of the blocks at one corner, which the model bench (`signoff sim signoff/thorac.toml model --corner CORNER`) runs before it compiles the model and compares it with the transistors:

| Parameters | Taken from |
|---|---|
| rect_a0 to rect_d7 | rectifier current at supplies of 0 to 2 V and drops of 30 to 600 mV |
| trip_v, trip_tau, trip_slope | detector trip on rising ramps of 0.1, 1 and 10 mV/us |
| trim_trip_v, trim_trip_tau, trim_trip_slope | detector trip on the same ramps with TRIM tied high |
| release_v, release_tau, release_slope | SHDN release on the same rising ramps |
| vsd, vsd_d0 to vsd_d8 | EN fall on a 0.1 mV/us fall, and the time to the EN fall after drops of 5 to 200 mV under V_sd, with the logic in NORMAL as the shutdown detector's load |
| reset_d0 to reset_d9, enable_d0 to enable_d9 | logic delays from TRIG_N to RST and from DONE to EN, at supplies of 0.4 to 1.98 V |
| delay_d0 to delay_d9 | enable delay block from START to DONE, at the same supplies |
| idle_i, sense_i, sense_power | block currents in NORMAL, and the detector's current with its sensing branch on at 0.55 V and 1.98 V |

The detector's trip and SHDN's release each have a lag of time constant tau * exp(-overdrive / slope), which crosses 50 % on a ramp of rate r at an overdrive of slope * ln(1 + r * tau * ln 2 / slope), and the bench solves this for the three ramps. SHDN has the circuit's hysteresis: a rising supply must pass release_v to release it, and a falling one must go under vsd to assert it again. The model's turn-on agrees with the transistors' within 11.2 mV (7.0 mV at tt, 11.2 mV at ss_cold, 3.2 mV at ff_hot, 1.0 mV at fs_hot and 10.7 mV at sf_cold), and it runs the turn-on bench 72 to 93 times faster (`signoff sim signoff/thorac.toml model --corner tt,ss_cold,ff_hot,fs_hot,sf_cold -j 3`, which times both runs of the turnon deck at each corner, extracted detector and delay, schematic rest).

TRIM is read as a static strap, high above half of VDD, and it only chooses which of the two fitted trips the detector takes. With TRIM high the fitted DC trip is 0.617 V at tt, 0.722 V at ss_cold, 0.517 V at ff_hot, 0.686 V at fs_hot and 0.718 V at sf_cold, 82 to 125 mV above the trip with TRIM low, and at tt the model's turn-on with TRIM high is within 3.2 mV of the transistors' (`signoff sim signoff/thorac.toml model --corner tt,ss_cold,ff_hot,fs_hot,sf_cold --schematic -j 2`, schematic of every block, because the detector's layout has no TRIM port yet).

Under about 0.2 V the transistors keep no state, so the model's latch and SHDN release fade there within about 0.2 us (forget_v, forget_width and forget_tau, which are set and not fitted). After a 1 us dip to 0.15 V from NORMAL the model gives a reset and then EN on the recovery, where it used to keep EN set (scratch deck on the model fitted at tt).

The model carries no mismatch and no temperature of its own, and it is fitted to the corner that made its parameters. It does not model the step kick, so it is not meant for supply steps faster than about 1 us.

Records too long for CI run on the model (`make records`): the turn-on voltage against the harvester's frequency from 20 Hz to 2 kHz, the three bursts at harvester peaks of 1.62 V and 1.98 V, and the brown-out delay against the collapse time constant. Their tables and plots are in doc/records/.

![Turn-on voltage against frequency, Verilog-A model](records/turnon_frequency.png)

*Turn-on voltage against the harvester's frequency on the Verilog-A model fitted at each corner (`make records-turnon`). At tt and 200 Hz the transistors turn on at 0.553 V and the model at 0.556 V.*

## Layout

| Block | Area | Plot |
|---|---|---|
| thorac_detector | 2303 um2 | ![thorac_detector](thorac_detector_layout.png) |
| thorac_delay | 844 um2 | ![thorac_delay](thorac_delay_layout.png) |
| thorac_logic | 2849 um2 | ![thorac_logic](thorac_logic_layout.png) |
| thorac_rectifier | 10214 um2 | ![thorac_rectifier](thorac_rectifier_layout.png) |
| thorac_shutdown | 4170 um2 | ![thorac_shutdown](thorac_shutdown_layout.png) |
| thorac_por, the whole macro | 35391 um2 | ![thorac_por](thorac_por_layout.png) |

The five blocks are drawn from the PDK's device generators by Magic scripts (`make layout`), and each passes DRC in KLayout and Magic and matches its schematic in LVS (`signoff run` on signoff/thorac_detector.toml, signoff/thorac_delay.toml, signoff/thorac_logic.toml, signoff/thorac_rectifier.toml and signoff/thorac_shutdown.toml). The top cell places and wires the five blocks and passes DRC and LVS as one cell (`signoff run signoff/thorac_por.toml`). The macro is 182.6 by 193.8 um, with every pin on metal4 at its edge.

## Caveats

- ngspice drops res_xhigh_po's temperature coefficient, so the drift of the enable delay, the shutdown detector's current and the rectifier's comparator with temperature is not simulated. The resistors' corner spread (passives high and low) is simulated.
- The detector's trip noise is an estimate from a small-signal `.noise` analysis at the DC trip: the output noise at TRIG_N divided by the DC gain from VDD, 0.29 mV at tt, 0.30 mV at ss_cold, 0.27 mV at ff_hot, 0.31 mV at fs_hot and 0.08 mV at sf_cold, rms (`signoff sim signoff/thorac_detector.toml trip_noise --corner CORNER`, extracted detector). ngspice's devices are silent in a transient run, so no bench shows this noise on a ramp.
- Mismatch moves the turn-on more than noise does. Over 100 samples at ss_cold on a 1 kHz half-cycle the turn-on has a mean of 0.703 V and a sigma of 36 mV, and the highest is 0.800 V (yield bench, `make test`, extracted detector and delay, schematic rest).
