# altzin

altzin is a microwatt front end for resistive bridge sensors on IHP SG13G2. A capacitively-coupled chopper instrumentation amplifier (CCIA) with a gain of 32 reads the bridge, and a positive-feedback loop (PFL) returns the charge that its input capacitors draw at every chop edge, so the bridge sees several hundred megohms. At enable a successive-approximation search in SystemVerilog sets a chopped 7-bit capacitor DAC that nulls up to 45 mV of bridge offset, then the amplifier passes the signal on. Every analog block is hand-written SPICE on the kit's sg13_lv MOS, cap_cmim and rppd; the logic runs inside ngspice through d_cosim and Verilator. The CCIA's input network (chopper, C_IN, C_FB, C_PFL and the input pair) is drawn with klayout.db, and every bench simulates its extracted netlist. A real-number SystemVerilog model of the CCIA takes its parameters from transistor runs at each corner and drives the same calibration logic, and the logic also goes through the kit's stock OpenROAD flow.

```
 bridge ─► chopper ─► X ─┬─ C_IN ─► VG ─┬─► OTA ─► OA ─► track/hold demod ─► OUT (2 pF)
                         │              ├── C_FB ────────── OA          │ DEMP, DEMN
                         └── C_PFL ◄──────────────────────── OA (other side)   └─► StrongARM ─► DEC
                                        ├── DAC (7 b, chopped) ◄── code ◄──────── altzin_cal (search, sequencing)
                                        └── pseudo-resistors, reset switches, leakage sinks
 CLK (20 kHz) ─► altzin_clkgen ─► chopper, DAC, demodulator and comparator phases      altzin_bias ─► OTA, VCM, RDY
```

The chop rate is 5 kHz: a phase is two CLK periods. The demodulator tracks in the second half of each phase. Calibration takes 2 enable, 4 reset, 2 settle and 2 search phases (bits 6 and 5), then 1 re-centring reset phase, 2 settle and 5 search phases (bits 4 to 0); DONE then rises and the code is held. The re-centring reset clears the charge that the gate currents move onto C_FB while the early trials clip OA.

Every event in the clock generator follows a CLK edge through gates with edges of a few nanoseconds; no RC cell sets a delay. At a chop edge TRK falls and the track switches open before any chopper or polarity switch turns. The comparator is a plain StrongARM clocked by CMP, which altzin_cal raises on the falling CLK edge 75 us into a trial phase and drops 25 us into the next; it reads the demodulator's nodes ahead of the track switches (DEMP, DEMN), which equal OUT while the demodulator tracks, so neither its kick nor its gate current reaches the held OUT.

## Results

Unless a row says otherwise, the figures come from the sign-off run of a clean clone (`bash .ci/run`, commit 84f12b9, 2026-12-21) at the three locked corners, typical / slow_cold / fast_hot, without mismatch. In every run the core (chopper, C_IN, C_FB, C_PFL, input pair) is simulated as extracted from its layout and every other cell from its netlist; the model rows come from the real-number model with parameters from those runs. The limits are the specification's locked rows, or the project's own where marked.

| Figure | typical / slow_cold / fast_hot | Bench | Limit |
|---|---|---|---|
| Whole circuit, +40 and -40 mV bridges then +-10 mV steps (limit_use) | 0.454 / 0.436 / 0.624 | `proof` | at most 1 |
| Gain, bridge EMF to demodulated output | 31.848 / 31.875 / 31.601 V/V | `proof` | 31.36 to 32.64 |
| Offset after calibration, worse bridge | 681 / 654 / 574 uV | `proof` | at most 1500 uV |
| Final codes, +40 / -40 mV bridge | 119 / 7, 120 / 6, 119 / 7 | `proof` | printed |
| Enable to calibrated output | 1.84 ms at each corner | `proof` | at most 5 ms |
| Supply current, calibrated and chopping | 6.29 / 5.10 / 7.69 uA | `proof` | at most 10 uA at typical |
| Whole-period OUT against the held value | 0.021 / 0.039 / 0.037 % | `proof` | at most 0.1 % (project) |
| Input impedance | 519.4 / 535.2 / 378.9 Mohm | `zin` | at least 300 Mohm |
| Input-referred noise at 5 kHz, flicker included | 92.3 / 85.1 / 110.9 nV/rtHz | `noise` | at most 120 nV/rtHz |
| Fitted white floor, printed apart | 69.7 / 65.1 / 74.8 nV/rtHz | `noise` | printed |
| Folded noise of the track-and-hold, an estimate | 279.9 / 252.4 / 314.5 nV/rtHz | `noise` | printed |
| Bench bridge noise, printed apart | 91.0 / 85.2 / 97.3 nV/rtHz | `noise` | printed |
| VG - OA at the operating point with reset released, five samples | -107 to -119 / -0.3 to +20 / -157 to -175 mV | `vgdc` | printed |
| Saturation margin of the input pair and its tail there, five samples | at least 250.2 / 181.6 / 132.9 mV | `vgdc` | above 0 (project) |
| Differential loop phase margin | 91.2 / 92.4 / 90.1 deg | `loop` | at least 55 deg |
| Common-mode loop phase margin | 68.1 / 70.9 / 60.7 deg | `loop` | at least 55 deg |
| Differential margin with a 10 Mohm source | 52.3 / 53.3 / 52.2 deg | `loop` | printed |
| Bias start-up after a 1 us supply ramp | 6.6 / 8.5 / 5.4 us | `startup` | at most 200 us |
| Bias start-up after a 1 ms supply ramp | settled before the supply reaches 90% | `startup` | at most 200 us |
| Pseudo-resistor charge, 0.7 V for 300 us | 0.140 fC at fast_hot | `vgbias` | at most 0.2 fC (project) |
| Output at code 0 and code 127 (subtracting DAC) | +-158.8 / +-156.0 / +-161.3 mV | `polarity` | opposite, correct signs (project) |
| DAC charge per code step | -5.68 / -6.23 / -5.14 fC | `dac` (a `signoff sim` run of the same commit) | printed |
| Comparator offset, 20 mismatch samples | sigma 1.28 mV at typical | `comp` | at most 3 mV (project) |
| Chopper phase non-overlap | 2.6 / 3.3 / 2.4 ns | `clkgen` (schematic) | above 0 (project) |
| Track switches open before the first chopper or polarity switch turns | 2.7 / 3.5 / 2.4 ns | `clkgen` (schematic) | above 0 (project) |
| C_FB switches open before the chopper leaves reset | 2.7 / 3.4 / 2.4 ns | `clkgen` (schematic) | above 0 (project) |
| Comparator clock after the chop edge: rise, then reset after the next | 75.004 us, 25.004 us | `clkgen` (schematic) | printed |
| Model against transistors, Z_in | 1.93 % at typical (522.8 against 512.9 Mohm) | `model` | at most 20 % |
| Model's largest residue over +-45 mV in 0.1 mV steps; final codes | 0.714 mV; 0 to 127, monotonic | `model` | printed |
| Model's speed against the transistors, one calibration | 53,400 times | `model` | printed |
| Logic bench around the model | 0 failures in 420 checks | `logic` | 0 |
| Logic outputs unknown after reset (Icarus) | 0 | `logic` | 0 |
| Logic through the OpenROAD flow: DRC violations, setup slack slow / fast | 0; 0.308 / 0.129 ns | `flow` | 0; at least 0 ns |
| Core: area, wiring excess of C_res | 25,674 um2; 54.8 fF | `signoff run signoff/altzin_core.toml` | at most 80 fF (project) |

The noise figure is the .noise density of the unchopped CCIA at the chop frequency, flicker included. The folded-noise figure is an estimate (`scripts/sampled_noise.py`): it takes OA's .noise spectrum and the track path's gain, and assumes that each phase holds OA as it stood at the end of its track window. It is printed and gates nothing.

With five mismatch samples a corner all 15 proofs run to the end, with codes 119 or 120 and 6 or 7; the gain lies from 31.549 (fast_hot sample 3) to 31.874 and the offset is at most 820 uV (typical sample 2). In the samples the unchopped differential that OA carries after calibration shows (After calibration, below): the whole-period OUT differs from the held value by up to 0.089% at typical and 0.29% at fast_hot, which the project row judges without mismatch only. The core layout is DRC-clean and LVS-matched, and its plot is doc/altzin_core_layout.png. The datasheet (doc/datasheet.md) gives the pins, the operating conditions and the main curves; doc/model.md describes the model.

Not met: the folded-noise estimate at every corner, and the stretch rows (input impedance 378.9 Mohm at fast_hot against 1 Gohm, which the PFL as built can't reach, since it caps Z_in near 804 Mohm at typical; gain 31.601 at fast_hot against 31.84 to 32.16). signoff/pending lists every row that is not met or not built yet, with its reason.

## After calibration

The DC servo that holds OA's unchopped differential after calibration (design review, C6) is not built yet. Each virtual ground is held at DC by the leakage sinks and the pair's gate current, so the OTA has no DC feedback, and over tens of milliseconds OA's unchopped part walks away from the OTA's offset. The demodulator turns it into a step of the held OUT from one phase to the next, twice its size: in runs made for the design review (C6), 18.8 mV 20 ms after a calibration at typical and hundreds of millivolts at fast_hot in some mismatch samples. The locked proof ends 0.6 ms after its second calibration, before this shows. Until the servo is built, the output is not fit to hold a reading for seconds; signoff/pending lists it.

## Corners, crossings and clock sources

`make crossed` runs each block's short bench at five crossings of the specification's ranges (ss 70 C 1.08 V, ff -10 C 1.32 V, ff 70 C 1.08 V, and ss and ff against the opposite passive corner; robust/benches_crossed.txt, extracted core): every row is met, the closest being the common-mode margin at ff 70 C 1.08 V (57.4 deg against 55), noise 110.7 nV/rtHz there and Z_in 344.5 Mohm at ff 70 C with worst-case passives. `make robust` runs the whole proof there: all five finish, with gain 31.572 to 31.840 and offsets of at most 665 uV.

The proof runs on a bench clock (bench/clock.inc) whose edges carry breakpoints and flat points before and after each edge, and the bench supply ramps in 50 ns segments (bench/supply.inc). `make robust` (robust/proof_sweep.txt, typical, extracted core) also runs it with EN at eight points of a CLK period, with five other bridge-offset pairs including +-38.2 mV, and with an ordinary PULSE clock of 20 ns edges and plain 5 ns EN edges, at the proof's charge floor (chgtol 1e-13) and at ngspice's default. Every one of these runs finishes and calibrates to the codes of its bridge: the EN timings within 1 uV of one another, +-38.2 mV at codes 117 and 9 with 411 uV, and the PULSE clock at codes 119 and 7 with gain 31.848 at the proof's floor and 31.844 at the default. So both clock sources simulate through; a supply that steps on at time zero instead of ramping does not, because the transient's operating point failed at fast_hot in two of five mismatch samples (design notes, clock path).

At ss with best-case passives (ss_cold_bcs) the PFL returns a little more charge than C_IN draws by the end of each phase, so Z_in read from the held OUT is negative there (-10.5 Gohm, `make crossed`), while the locked figure, which reads OA over whole phases, stays positive. The loop bench's differential margin with a 10 Mohm source is 50.1 deg at that crossing and 52.3 / 53.3 / 52.2 deg at the three locked corners, against the 55 deg that the locked row asks with the bench bridge.

## Sign-off time

The sign-off run of a clean clone (`bash .ci/run`, commit 84f12b9, with an empty HOME and nothing else running) took 2631 s, 44 minutes, on eight cores after the installs: 33 minutes for the benches, whose 246 CPU minutes are 178 in the 18 proofs (about 10 minutes each), and 10 minutes for the three planted faults after them. A second run of the same circuit (commit 2a9563f, a clean clone in a fresh folder) took 2785 s, 46 minutes. The time sits at the 45 minutes that CI must keep, above the 30 aimed for, so it stands on the pending list (ci_time); the CPU table is in doc/design_notes.md.

## Running it

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, KLayout with its Python module, Magic, Netgen, the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with numpy, scipy, matplotlib and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool (`signoff help`). Set up, then run the tests and the whole sign-off:

    make setup build
    make test signoff

A Debian or Ubuntu system Python refuses pip installs outside a virtual environment (PEP 668, "externally-managed-environment"). There, make one first and run everything from it:

    python3 -m venv .venv
    . .venv/bin/activate
    make setup build
    make test signoff

`make test` runs the scripts' tests. `make signoff` draws the core (`make layout`), then runs `signoff run signoff/altzin_core.toml` (DRC, LVS, extraction and the core's capacitance row) and `signoff run signoff/altzin.toml`, which runs every bench at every corner on the extracted core, the model and the logic bench, and the flow, and judges each figure against the locked limits. The last line of each is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending. `bash .ci/run` installs the Python packages and runs `make build`, `make test` and `make signoff`.

While designing, `make proof CORNER=slow_cold` runs the whole-circuit proof at one corner, and `make flow` the OpenROAD flow alone. Longer records run outside CI and are committed, failures too: `make robust` runs the proof at the crossed corners, at eight EN timings, for five bridge-offset pairs and with an ordinary PULSE clock (robust/proof_sweep.txt); `make crossed` runs each block's short bench at the crossed corners (robust/benches_crossed.txt); `make model-records` runs the model bench at the three corners (model/records/); `make datasheet` redraws the datasheet's curves (doc/datasheet_*.png).

## Layout of the repository

| Folder | Contents |
|---|---|
| cir/ | one leaf cell a file, and the levels above them (altzin_ccia.sp, altzin.sp) |
| rtl/ | altzin_cal.sv and its d_cosim wrapper |
| model/ | the real-number model of the CCIA and its committed records |
| tb/ | the logic's self-checking bench around the model |
| bench/ | ngspice testbenches, one a figure group, and the generated bench clock and supply |
| flow/ | the OpenROAD flow's configuration, constraints and script for altzin_cal |
| scripts/ | measurement post-processing (numpy, scipy), the model bench, generators |
| tests/ | pytest tests of the scripts; tests/cases/ holds the project's test inputs, tests/faults/ the planted faults that sign-off applies to a copy |
| signoff/ | configuration, the locked limits and the pending list |
| layout/ | the core's layout script (klayout.db) |
| robust/ | crossed corners, the proof sweep and their committed results |
| doc/ | datasheet, design review table, design notes, the model's description, plots |
