# Thorac

Thorac is a power-on reset and brown-out macro for SKY130. It sits on the rectified output of a vibration harvester that powers self-timed logic with no regulator. Each time the supply rises through about 0.5 V it asserts RST and then EN, at nearly the same voltage from 60 Hz to 1 kHz, and it drops EN and re-arms when the supply collapses. The trip is set by an NMOS threshold rather than an RC time constant, so it does not move with the ramp rate. The design carries the 180 nm power-on reset of Wenck et al., "Scaling Self-Timed Systems Powered by Mechanical Vibration Energy Harvesting" (ACM JETC, 2010), Section 2.2, to SKY130.

```
           +------------------+  VDD (storage capacitor and load are the user's)
 AC_P ---->| thorac_rectifier |----+-----------+--------------+----------------+
 AC_N ---->| bridge, blocking |    |           |              |                |
           +------------------+    v           v              v                v
                          +-----------------+  +--------------+  +---------------+
                 VGATE -->| thorac_detector |  | thorac_delay |  |thorac_shutdown|
                          | Vt,n trip, gated|  | R, MIM, START|  | NMOS against  |
                          +--------+--------+  +---+------+---+  | res_xhigh_po, |
                                   | TRIG_N  START ^      | DONE  | step kick     |
                                   v               |      v       +-------+-------+
                          +------------------------+------+---------------+---+
                          |                 thorac_logic                       |--> RST
                          |  RST = trip and not VGATE; EN latch set by DONE    |--> EN
                          |  and RST, cleared by SHDN; VGATE = EN + 2 inverters|
                          +----------------------------------------------------+
```

When VDD crosses the detector's trip, TRIG_N falls and RST rises. RST starts the enable delay, a res_xhigh_po resistor charging a MIM capacitor. When the capacitor crosses its threshold, DONE sets the EN latch and EN rises. VGATE is taken from the EN output two inverters later, so RST cannot end before EN is high. VGATE switches off the detector's sensing rail, holds the delay capacitor empty and ends RST. After that only the shutdown detector watches the supply. When VDD falls below its threshold V_sd (0.437 V at tt, 0.495 V at ss_cold and 0.354 V at ff_hot, shutdown bench on the schematic), SHDN pulls EN low and clears the latch.

## Results

The detector and the enable delay are drawn, and every run below simulates their extracted layouts (capacitance only) with the rectifier, the shutdown detector and the logic as schematics with junction areas. signoff labels such rows "met on the schematic" because part of the macro is still a schematic. The run is `make test`, which calls `signoff run` on each configuration in signoff/, unless the table names a `signoff sim` run.

| Row | Limit | Figure | Corner |
|---|---|---|---|
| Reset then enable on every burst | 1 | 1 | tt, ss_cold, ff_hot |
| Turn-on voltage, 60 Hz and 1 kHz | 0.30 to 0.80 V | 0.516 V and 0.563 V at tt, 0.620 V and 0.702 V at ss_cold, 0.526 V and 0.535 V at ff_hot | all |
| Turn-on shift, 60 Hz to 1 kHz | at most 150 mV (stretch 60 mV) | 47 mV, stretch met | tt |
| Mismatch yield, reset then enable below 1.05 V at 1 kHz | at least 98 of 100 | 100 of 100, turn-on mean 0.724 V, sigma 62 mV, highest 0.981 V | ss_cold |
| Enable delay after a supply step | at most 1 us | 0.303 us | ss_cold |
| Reset width after a supply step | at least 20 ns | 176 ns | ff_hot |
| Supply at which EN falls, three bursts | at least 0.25 V | 0.351 V | ff_hot (worst) |
| Bursts that re-arm | 3 of 3 | 3 | all |
| Current after enable, 1.8 V DC | at most 1 uA (stretch 0.5 uA) | 0.402 uA | tt |
| Model turn-on against the extracted core | at most 40 mV | not built yet | |

Rows of our own, from the same run:

| Row | Limit | Figure | Corner |
|---|---|---|---|
| Current from a charged supply, harvester at rest | at most 1 uA | 0.25 to 0.68 uA, worst at ff_hot | all |
| Detector current with the sensing rail on, 1.98 V | at most 50 uA | 22 to 40 uA, worst at ff_hot | all |
| EN falls on three exponential collapses of 25 us, supply at the fall | at least 0.25 V | 0.340 V | ff_hot (worst) |
| The same, one collapse, 30 mismatch samples | at least 0.25 V, every sample | 0.407 V lowest | ss_cold |
| Time from EN's rise to RST's fall, turn-on | at least 0 | 103 ns | ff_hot (worst) |
| Time from EN's rise to RST's fall, supply step | at least 0 | 0.79 ns | ff_hot (worst) |
| Time from EN's rise to RST's fall, bursts | at least 0 | 36 ns | ff_hot (worst) |

The chain delay from the trip to EN, 30 mV over the DC trip at tt, is 3.5 us (`signoff sim signoff/thorac.toml chain --corner tt`, extracted detector and delay). The DC trip of the detector alone is 0.504 V at tt, 0.583 V at ss_cold and 0.525 V at ff_hot (`signoff sim signoff/thorac.toml trip --corner CORNER` at the corner's temperature, extracted). The enable delay block alone takes 211 ns at 0.55 V and 43 ns at 1.98 V at tt, 833 ns and 53 ns at ss_cold, and 35 ns at 1.98 V at ff_hot (`signoff sim signoff/thorac.toml delay --corner CORNER`, extracted).

On an exponential collapse with a 25 us time constant EN falls 2.1 us (tt), 3.4 us (ss_cold) and 1.0 us (ff_hot) after VDD passes V_sd, and a 10 us collapse outruns it at ss_cold (`make brownout-record`, design notes).

The rectifier blocks reverse current. A switch between the cross-coupled bridge and VDD, driven by a comparator of the two, opens once the harvester's voltage falls below VDD, so the storage capacitor holds between vibrations instead of draining back into the harvester. The comparator costs about 0.15 uA of the idle current.

## Layout

| Block | Area | Extracted wiring | Plot |
|---|---|---|---|
| thorac_detector | 479 um2 | 47 fF | doc/thorac_detector_layout.png |
| thorac_delay | 844 um2 | 55 fF | doc/thorac_delay_layout.png |

Each block is drawn by a Magic script in layout/ from the PDK's device generators (`make layout` writes build/gds/). `signoff run signoff/thorac_detector.toml` and `signoff run signoff/thorac_delay.toml` give zero DRC errors in KLayout and Magic and an LVS match, and hold the detector's DC trip and the delay after a supply step on the extracted block. The areas and wiring are those runs' figures. The plots are made by `make plots` (doc/plot_layout.py). The rectifier, the shutdown detector and the logic are not drawn yet.

## Use

```
make          # whole circuit at tt on the standard harvester; prints the turn-on voltage at 1 kHz and 60 Hz
make test     # what CI runs: the pytest tests, the layouts, signoff run on each configuration, the pending list
make layout   # build/gds/ from the Magic scripts in layout/
make plots    # the layout plots in doc/
```

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45 and the SKY130 kit under $PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which `make test` prints.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: the five blocks and the top, thorac_por |
| layout/ | Magic scripts of the drawn blocks |
| benches/ | the ngspice testbenches |
| thorac/ | the waveform measurements that ngspice's meas can't make |
| tests/ | pytest tests of the measurements, their waveforms in tests/cases/, and the planted faults |
| signoff/ | the configurations (the whole macro, its crossings, each drawn block), the locked specification rows and the pending list |
| doc/ | design notes, the design review table, the layout plots and their generator, the brown-out record script |

## Ports

| Port | Direction | Description |
|---|---|---|
| AC_P, AC_N | input | harvester terminals |
| VDD | output | rectified supply; the storage capacitor and the load connect here |
| VSS | supply | ground |
| RST | output | reset, high from the trip until after EN is set |
| EN | output | enable, high in NORMAL; each drives 100 fF |

## Changes from the 180 nm original

| Change | Reason |
|---|---|
| The trip device is SKY130's minimum nfet_01v8 (the kit gives its threshold as about 0.74 V at tt) instead of the article's 0.44 V device | it is the kit's regular NMOS; the 2:1 mirror and the diode load bring the trip down to 0.504 V at tt (trip bench, extracted detector) |
| Temperature range 0 to 70 C instead of 0 to 85 C | the specification's range |
| The shutdown detector compares VDD against two lvt NMOS in series with a res_xhigh_po pull-up | its current is set by the resistor (about 8 MOhm, so about 0.22 uA at 1.8 V) instead of by an inverter fed from a capacitor |
| The stages that act near 0.4 V on a collapsing supply use lvt pfets 1 um long and lvt nfets 0.5 um long | at ss and 0 C a standard pfet passes under 1 nA/um there, and the lvt nfet's reverse short-channel effect gives a 0.5 um device seven times the current of a 0.15 um one (device sweeps at 0.4 V, ss_cold, scratch decks on the kit's models) |
| VGATE, which ends RST, is taken from the EN output | RST then falls only after EN has risen, so the two overlap on every turn-on and step (0.79 ns at least, after a 1.98 V step at ff_hot, `make test`, extracted detector and delay) |
| The detector's 2:1 mirror is made of long lvt pfets | the mirror limits the detector's current to 40 uA at 1.98 V, ff_hot (`make test`, extracted detector), where short devices drew 325 uA (operating point of the schematic) |
| The enable delay is a resistor and a MIM capacitor behind a switch | subthreshold currents at 0.5 V are thousands of times smaller than after a 1.98 V step, so a transistor-current delay cannot be both short at the trip and 20 ns long after a step |
| EN is held by a clear-dominant latch that wakes cleared, and SHDN also pulls EN low directly | a 60 Hz half-cycle lasts 8.3 ms, too long for charge on a capacitor; near 0.3 V the latch alone clears too slowly at ss_cold |
| A step kick in the shutdown detector holds SHDN high for a few hundred ns after a fast supply step | the shutdown resistor is too slow to raise SHDN on a 10 ns step, so nothing else could clear a latch that woke set |
| The delay capacitor is emptied whenever START is low | a reset cut short must not leave charge that shortens the next reset |
| The rectifier's high side feeds VDD through a switch that a comparator opens when the harvester falls below VDD | a plain cross-coupled bridge conducts from a charged VDD back into the harvester, 1.36 mA at 1.8 V with the harvester at rest (reverse bench at tt on the schematic, before the switch) |
| The sensing rail is driven by an inverter and sits at VSS while enabled | a floating rail leaks up and turns the sensing branch back on |
| The logic pairs nfet_01v8_lvt with the standard pfet_01v8, except for the 1 um long lvt pfets named above | a minimum lvt PMOS leaks as much at zero gate drive as the lvt NMOS conducts at 0.3 V, which loses the logic levels near the brown-out point |

The resistor's temperature drift is not simulated, because ngspice drops res_xhigh_po's temperature coefficient.
