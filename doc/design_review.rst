Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through its budgets without simulation, and fixed. The failing-case figures are from that review, not from runs. A second review of the plan and the specification later added three cases (rows 7 to 9), also by reading. A review of the first circuit, with short simulations on the landed netlists, added rows 10 to 15. A third review ran the drawn macro at the kit's skewed process corners, and its findings are in the second table, under that review's own numbers. Each row gives the failing case, how bad it was, what we changed and which run now covers it. The fixes and figures in the first table are those of their time. The third round replaced some of them (the detector's diode load and skewed inverter and the shutdown detector's SENSE_B stage are gone), and its own table gives the present figures. The runs are rows of ``signoff run signoff/thorac.toml`` (``make test``), with the detector and the delay extracted from their layouts and the other blocks as schematics, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An enable delay set by a PMOS current, sized for 30 ns after a 1.98 V step at ff_hot, lasts 0.1 to 1 ms at 0.5 V at tt. On a 1 kHz rise the turn-on then reaches 0.82 to 0.88 V at ss_cold.
     - breaks turn_on at ss_cold
     - The delay is a res_xhigh_po resistor and a MIM capacitor behind a wide switch. The logic on the enable path uses lvt NMOS.
     - delay bench at every corner (enable_delay_ratio, 15.6 at worst, ss_cold); turn_on at ss_cold (0.702 V)
   * - 2
     - With the sensing switch open, the sensing rail floats and leakage pulls it towards VDD, so the sensing branch draws microamps in NORMAL.
     - breaks idle_current
     - The rail is driven by an inverter on VGATE and held at VSS while enabled. Idle current is averaged over the last 1 ms of 3 ms after EN.
     - idle at tt (0.402 uA); the planted fault rail_pulldown_missing, which idle_current catches (21.4 uA with the patch applied to the schematic and the layout script, ``signoff run signoff/thorac.toml``)
   * - 3
     - On a 10 ns step at ff_hot the shutdown resistor cannot raise SHDN, so a latch that wakes set is never cleared and RST never pulses.
     - breaks step_reset and the function
     - The latch has a designed power-up state (capacitance from EN_I to VSS and from EN_B to VDD). We added a step kick, a MIM capacitor from VDD with a resistor to VSS, which holds SHDN high for a few hundred ns after a fast step. The step bench prints nothing unless RST rises before EN.
     - step at every corner; step_forced_reset, with the latch forced set through the edge (176 ns at ff_hot)
   * - 4
     - At 1 kHz the valleys between half-cycles dip just under V_sd. SHDN clears the latch but a charged delay capacitor keeps DONE high, so EN sets again with no reset.
     - breaks the function
     - The capacitor is emptied whenever SHDN or VGATE is high, and the latch is clear-dominant and set only on DONE and RST together.
     - valley bench at tt (valley_sequence, 12 enables in 6 ms, each after a reset); bursts sequence_ok at every corner
   * - 5
     - RST falls a few gate delays after EN rises, so "RST before EN" was ambiguous, and below about 0.1 V a VDD/2 crossing of EN gave a false turn-on or a false fall.
     - benches measure the wrong thing
     - Signals are judged against VDD/2 only while VDD is at least 0.2 V. The turn-on is VDD at the first EN rise after an RST rise.
     - pytest tests of thorac/measure.py with known waveforms
   * - 6
     - The minimum sensing nfet's mismatch (sigma Vt about 55 mV) moves the trip by about twice as much, so the 98th percentile of turn-on at ss_cold is near 1.0 V.
     - degrades margin; breaks mismatch_yield with a small diode load
     - The diode load (0.42/4) is 27 times the sensing device's area and the first inverter's pfet (0.7/0.42) 4.7 times. The inverter's nfet stays minimum because its size sets the trip together with the diode load. With V_sd above the trip, RST comes first and EN waits for SHDN.
     - yield at ss_cold, 100 samples (100 of 100, mean turn-on 0.724 V, sigma 62 mV, highest 0.981 V)
   * - 7
     - At ff_hot the supply creeps past the trip and starts a reset, then dips back above V_sd before the latch sets. With CLEAR = SHDN or VGATE the capacitor keeps its charge, so the next reset after a step is cut to gate delays.
     - breaks step_reset in that sequence
     - CLEAR is the complement of START, so the capacitor is emptied as soon as a reset ends for any reason. In this circuit the detector lets go of a tripped supply more slowly than the latch sets, so the abort bench's dip to 0.43 V as soon as RST rises did not cut the reset short at tt (aborted = 0); no run has yet shown a reset cut short above V_sd.
     - abort bench at tt (abort_reset, 155 ns after the step that follows the dip)
   * - 8
     - The cross-coupled PMOS conducts from a charged VDD back into the harvester whenever the harvester's voltage is below VDD, so the storage capacitor drains into the 10 uF series capacitor when vibration stops.
     - drains the storage in ms instead of about a second
     - A switch between the bridge and VDD, driven by a common-gate comparator of the bridge output against VDD, opens once the harvester falls below VDD. Its gate rests low, so the bridge still conducts at start-up.
     - reverse bench at every corner (reverse_current, 1361 uA before the fix; now 0.33 uA at tt and 0.68 uA at worst, ff_hot, the macro's own current included)
   * - 9
     - The brown-out figure took the lowest VDD among EN falls seen above 0.2 V, so an EN that stayed high until 0.15 V in one gap was ignored.
     - hides a brown-out miss
     - In every gap EN must be low when VDD falls through 0.25 V, or that gap's en_fall_vdd is 0.
     - pytest tests of the brown-out rule; bursts at every corner (0.351 V at worst)
   * - 10
     - Brown-out misses a faster collapse. With a 10 kOhm load on the bursts bench at ss_cold, EN is 0.37 V when VDD passes 0.25 V. An exponential collapse with a 25 us time constant leaves EN at 0.235 V at 0.25 V at tt. SHDN rises through a minimum standard pfet in weak inversion, and EN floats above a dead supply.
     - breaks brownout_fall and the function under a heavier load
     - SHDN pull-ups are lvt pfets 1 um long, the stages that act near 0.4 V use lvt nfets 0.5 um long, EN has an 8/0.5 pull-down on SHDN, and the comparison device is two lvt nfets in series (V_sd 30 mV higher, half the spread).
     - collapse bench at every corner (collapse_fall 0.340 V at worst, ff_hot), one collapse over 30 mismatch samples at ss_cold (0.407 V lowest), and the crossings configuration; the bursts bench with a 10 kOhm load once at ss_cold (EN falls at 0.466 V, ``signoff sim signoff/thorac.toml bursts --corner ss_cold --at load=10k``); brown-out delay against the collapse rate in the design notes
   * - 11
     - RST ends before EN rises. VGATE came from the latch while EN rose later through its output stage, 117 ns with neither asserted on an 18 mV/us ramp at tt.
     - breaks the port contract
     - VGATE is taken from the EN output through two inverters, the first with its threshold over half the supply.
     - rows reset_overlap_turnon (103 ns at worst), reset_overlap_step and reset_overlap_step_forced (0.79 ns at worst, ff_hot) and reset_overlap_bursts (36 ns at worst) at every corner; pytest tests of the overlap measurement
   * - 12
     - The detector draws 325 uA at 1.98 V, ff_hot, with the sensing rail on, against the plan's 50 uA.
     - budget miss
     - The mirror is three lvt pfets 0.42/3 and the diode load 0.42/4, so the mirror limits the current at high supply.
     - row detector_current at every corner (39.8 uA at ff_hot)
   * - 13
     - Extraction threatens the turn-on margin. The 1 kHz turn-on at ss_cold is 0.758 V, and 0.783 V with 2 fF more on each high-impedance detector node.
     - risk to turn_on on the extracted core
     - The first inverter's pfet is an lvt 0.7/0.42 that carries current at the trip, where the slow node was TRIG_A.
     - turn_on on the extracted detector and delay (0.702 V at ss_cold)
   * - 14
     - SHDN releases late on a rising supply (0.53, 0.63 and 0.45 V at tt, ss_cold and ff_hot at 10 to 20 mV/us), and at ff_hot that release set the enable.
     - a static V_sd in the model would miss model_agreement
     - SENSE_B's pull-up is a 1/0.15 pfet, so SHDN follows a rising supply more closely. The model gives SHDN a release threshold and a lag of its own, fitted from rising ramps of 0.1, 1 and 10 mV/us at each corner.
     - turnon at every corner; model_agreement at every corner (model bench)
   * - 15
     - CI installed numpy, which nothing in the project imports.
     - installs more than is used
     - CI installs pytest alone.
     - ``.ci/run``

Third round: the kit's skewed corners
-------------------------------------

A third review ran the landed macro at the kit's fs and sf sections, where nfets and pfets move in opposite directions. It found that several decisions set an nfet against a pfet near threshold, and each of those moved with the skew. The fixes follow one rule: every decision compares an nfet with an nfet, or a device with a resistor. fs_hot and sf_cold are now locked corners, so every row that names no corners runs at five. The numbers below are the review's own (12 to 18), which overlap the numbers of the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The detector's trip was an N/P ratio. Once the mirror saturated, TRIG_A fell only when the inverter's standard nfet beat the lvt pfet with about 0.12 V of drive. DC trip 0.84 to 0.87 V in the fs section and 0.27 to 0.35 V in sf, turn-on 0.874 V at fs_hot.
     - breaks turn_on
     - Half the sensing current pulls TRIG_A up against one unit of an nfet mirror whose reference current is set by a 2.6 MOhm res_xhigh_po into twenty diode units. TRIG_A drives three inverters to TRIG_N.
     - trip_dc at every corner (0.4167 to 0.6420 V, ``signoff run signoff/thorac_detector.toml``, extracted detector); turn_on at every corner (0.422 to 0.698 V)
   * - 13
     - The brown-out path died where pfets are weak. At sf_cold SHDN's lvt pfet pull-up passed no more than the nfets' leakage, SHDN stayed near 0 V and EN was 0.389 V when VDD passed 0.25 V.
     - breaks collapse_sequence and collapse_fall
     - SHDN is now the resistor-pulled sense node itself, so it rises with the supply below V_sd at every corner and drives only nfets that empty EN and clear the latch. The step kick cuts the comparison stack with an nfet on a lagging copy of VDD instead of a pfet-driven node.
     - collapse rows at every corner (collapse_fall 0.312 V at worst, ff_hot, and 0.332 V at sf_cold); ``make brownout-record`` at five corners (1.9 to 3.8 us at 25 us, worst at sf_cold)
   * - 14
     - V_sd lay above the trip at sf, and RST rose on a falling supply and was still high at 0.25 V in every gap.
     - breaks the function at sf_hot
     - The fix of row 12 keeps the trip at 0.59 V or more in sf. The margin bench prints the trip minus V_sd, and the shutdown stack was widened until it was 80 mV at ff_hot, the closest corner. The same failure then showed at fs_hot, where the gates before RST lose their levels under 0.3 V, so SHDN now also holds RST low.
     - trip_margin at every corner (0.080 V at ff_hot to 0.209 V at sf_cold, at least 0.05 V); bursts sequence_ok at every corner
   * - 15
     - Chain delay 27.2 us at ss_cold, against 20 us, and the chain bench ran only at the tt level.
     - erodes turn_on margin
     - The new detector compares currents at TRIG_A with the reference branch already on, and its first two inverters use lvt nfets. The chain bench runs 30 mV over each corner's own trip.
     - chain bench at each corner's own trip: chain_delay_tt (at most 5 us) and chain_delay (at most 20 us), 2.55 us at tt and 6.24 us at worst, sf_cold
   * - 16
     - The rectifier's comparator drew 104 nA at rest from 1.8 V at tt, against the plan's 20 nA, and the macro drew 6.4 uA at rest at fs_hot.
     - budget miss
     - The comparator's bias is taken from the bridge's raw node, so nothing flows with the harvester at rest. The bridge's pfets are 1 um long, because 0.35 um leaked 5.8 uA at fs_hot (device operating point, scratch deck).
     - reverse_current at every corner (0.50 uA at fs_hot, 0.59 uA at worst, ff_hot); ``make idle-record`` at every corner (0.262 uA at tt, 0.598 uA at fs_hot, 0.635 uA at worst, ff_hot); with the harvester's peak held as DC the rectifier draws 25 nA from VDD and 17 nA from the harvester at tt (model bench's block currents, schematic rectifier)
   * - 17
     - Benches stepped over resets at 0.1 us, which read enables with no reset and negative overlaps at fs.
     - benches measure the wrong thing
     - Every bench steps at most 20 ns wherever RST or EN can switch. Halving the step at tt moved no figure beyond its resolution (design notes, Time step).
     - every bench that reads RST or EN; turnon, bursts and collapse at tt with 10 ns steps (``signoff sim signoff/thorac.toml BENCH --corner tt --at max_step=10n,20n``)
   * - 18
     - A collapse faster than the brown-out path left EN_I and EN near mid-supply at the floor, and the latch could come back set with no reset.
     - breaks the port contract
     - A diode-connected lvt nfet drains EN_I into VDD, and another drains EN, once either stands a few tenths over the supply.
     - outrun bench at every corner (rows outrun_outran, outrun_sequence and reset_overlap_outrun, 115 ns of overlap at least, fs_hot)

Fourth round: dips of the supply
--------------------------------

A fourth review ran the macro that holds the five corners through dips of the supply near V_sd and to 0.15 V, and then read the plan's answer against the netlists with scratch candidates. The numbers below are the review's own. Rows 23 and 25 belong to the threshold trim.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - A supply that falls in 50 us to a floor within 5 to 8 mV of V_sd, stays 20 us and comes back left SHDN at half the supply. EN's pull-down acted and the latch's clear did not, VGATE fell, and EN came back with no reset at tt, ss_cold, sf_cold and ff_hot.
     - breaks the port contract
     - Positive feedback on the sense node gives one sharp SHDN edge with 23 to 35 mV of hysteresis above the falling V_sd. The stack is now two lvt 0.6/1.5 devices, which set the release, and a 1/0.5 feedback device adds to them while SHDN is low.
     - dip bench at every corner (dip_sequence, five floors from 5 mV under V_sd to 5 mV over the release, each corner's own thresholds found in the same deck); ``make dip-record`` sweeps the floor in 2 mV steps (doc/records/dip_sweep.md)
   * - 20
     - Dips to 0.15 V for 2 to 20 us with 0.5 us edges left EN_I 0.15 to 0.3 V over the supply, the step kick's window closed halfway up the recovery, and the latch came back set with no reset (4 of 4 dips at sf_cold).
     - breaks the port contract
     - The kick's lag is now 8 MOhm into 50 fF. The latch's EN_B pull-down and EN's first buffer are standard nfets, so EN_I's leftover charge holds neither EN_B nor EN, the power-up bias is about three times larger, the clear is 4/0.5, and the delay starts from the RST pin. RST now comes before EN on every recovery, but EN itself still floats 0.2 to 0.4 V over the 0.15 V supply at tt, ss_cold and sf_cold, so the fast-dip row is not met.
     - fast-dip bench at every corner (fastdip_sequence, still unmet after three recorded attempts to empty EN itself in the dip, in signoff/pending with its figures); outrun at every corner; recovery edges of 0.5 to 20 us at five corners in a scratch deck (design notes, Dips of the supply)
   * - 21
     - Feedback gated by an inverter of the sense node gave no pfet length with 20 to 50 mV of hysteresis at all five corners.
     - breaks the SHDN budget
     - The feedback's gate, FB, is a 16/0.5 lvt nfet on SHDN against 8 MOhm of res_xhigh_po, so it carries no current in NORMAL.
     - shutdown_hysteresis at every corner (22.9 mV at ss_cold to 35.0 mV at ff_hot); release_margin at every corner (36.7 mV at least, ff_hot)
   * - 22
     - Feedback that only adds pull-down lowers the falling V_sd by the hysteresis, to 0.286 V at ff_hot, and EN crossed half the supply at 0.248 V on a 25 us collapse.
     - breaks brownout_fall, collapse_fall and the V_sd budget
     - The stack was weakened so that the hysteresis lies above V_sd. The falling V_sd is 0.345 V at ff_hot (was 0.337 V) and 0.332 V at the crossings.
     - collapse and bursts rows at every corner; trip_margin (71.6 mV at least, ff_hot); crossing_shutdown_threshold
   * - 23
     - Eight trim units (seven switched in beside the copy) gave steps of 105 to 149 mV, over 140 mV at sf_cold, where the reference current grows with the supply and the mirror pair sets the trip.
     - breaks the trim step budget
     - Six units: five switched in beside the copy by a 2/0.5 lvt nfet whose gate is TRIM. The step is 81.1 to 123.6 mV on the extracted detector, and TRIM low moves the untrimmed trip by 0.5 mV at most.
     - trim_step at every corner, extracted (thorac_detector configuration); the planted fault trim_switch_grounded fails it
   * - 24
     - A full dip sweep and the trim study as CI runs would take CI far over 30 minutes.
     - breaks the CI budget
     - CI runs five floors a corner in one deck; the full sweep is ``make dip-record``. Benches simulate only as long as their figures need.
     - CI time in the README
   * - 25
     - The plan read as if TRIM were tied when the macro is placed, yet it corrected each die from that die's own measured trip.
     - the trim mode as specified cannot be used
     - TRIM is a static strap, valid from power-up: tied in metal for a whole design, or set for each die after test by a bond option or a laser-cut link.
     - datasheet, Threshold trim; ``make trim-record`` keeps the gain of the rule for each die on mismatch samples

The top cell
------------

Drawing and extracting the top cell added the cases below, and the whole-macro configuration (``signoff run signoff/thorac_por.toml``) covers them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - In the first floorplan of the top cell SHDN ran about 140 um along the channel beside RST, with 14.5 fF between them in the whole-macro extraction, on a node that is pulled up through 8 MOhm. A block's supply left off its strap would also still reach the macro's through the substrate taps, which a plain comparison of nets joins.
     - couples RST's edges into the shutdown sense node; an open supply could pass as a match
     - The shutdown detector sits straight over the logic's SHDN pin, and SHDN drops between the two in a single metal3 column. RST takes the channel's lowest track, which keeps the two nets side by side only from the logic's pins to that track (2.0 fF to RST). Each block's VDD and VSS leave the block in metal1 to stacks on the straps, sized for 1 mA.
     - lvs of the whole macro, with the planted fault delay_vss_unstrapped, which leaves the delay's VSS off its strap and fails lvs; the whole-macro turn-on and step rows at every corner
   * - 27
     - After a supply step, SET came while SHDN still fell. EN rose from a half-set latch, VGATE ended SET, and a second reset followed.
     - runt enable
     - VGATE also waits for a copy of EN_B's gate.
     - the step single_enable rows
