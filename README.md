# altzin

altzin is a microwatt front end for resistive bridge sensors on IHP SG13G2. A capacitively-coupled chopper instrumentation amplifier (CCIA) with a gain of 32 reads the bridge, and a positive-feedback loop (PFL) returns the charge that its input capacitors draw at every chop edge, so the bridge sees several hundred megohms. At enable a successive-approximation search in SystemVerilog sets a chopped 7-bit capacitor DAC that nulls up to 45 mV of bridge offset, then the amplifier passes the signal on. Every analog block is hand-written SPICE on the kit's sg13_lv MOS, cap_cmim and rppd; the logic runs inside ngspice through d_cosim and Verilator. The CCIA's input network (chopper, C_IN, C_FB, C_PFL and the input pair) is drawn with klayout.db, and every bench simulates its extracted netlist.

```
 bridge ─► chopper ─► X ─┬─ C_IN ─► VG ─┬─► OTA ─► OA ─► track/hold demod ─► OUT (2 pF) ─► StrongARM ─► DEC
                         │              ├── C_FB ────────── OA                                          │
                         └── C_PFL ◄──────────────────────── OA (other side)                           ▼
                                        ├── DAC (7 b, chopped) ◄── code ◄──────── altzin_cal (search, sequencing)
                                        └── pseudo-resistors, reset switches
 CLK (20 kHz) ─► altzin_clkgen ─► chopper, DAC, demodulator and comparator phases      altzin_bias ─► OTA, VCM, RDY
```

The chop rate is 5 kHz: a phase is two CLK periods. The demodulator tracks in the second half of each phase and the comparator decides 75 us into it. Calibration takes 2 enable, 4 reset, 2 settle and 2 search phases (bits 6 and 5), then 1 re-centring reset phase, 2 settle and 5 search phases (bits 4 to 0); DONE then rises and the code is held. The re-centring reset clears the charge that the gate currents move onto C_FB while the early trials clip OA.

## Results

The figures below come from `signoff sim signoff/altzin.toml BENCH` runs on 2026-12-20 at the three locked corners (the proof's and the impedance's from the runs with the re-centring reset; the sign-off run of a clean clone of that commit printed the same proof figures and the impedance figures shown), typical / slow_cold / fast_hot, without mismatch unless stated. The core (chopper, C_IN, C_FB, C_PFL, input pair) is simulated as extracted from its layout, every other cell from its netlist. The limits are the specification's locked rows, or the project's own where marked.

| Figure | typical / slow_cold / fast_hot | Bench | Limit |
|---|---|---|---|
| Whole circuit, +40 and -40 mV bridges then +-10 mV steps (limit_use) | 0.423 / 0.174 / 0.685 | `proof` | at most 1 |
| Gain, bridge EMF to demodulated output | 31.866 / 31.889 / 31.562 V/V | `proof` | 31.36 to 32.64 |
| Offset after calibration, worse bridge | 634 / 16 / 515 uV | `proof` | at most 1500 uV |
| Final codes, +40 / -40 mV bridge | 119 / 7, 120 / 7, 119 / 7 | `proof` | printed |
| Enable to calibrated output | 1.84 ms at each corner | `proof` | at most 5 ms |
| Supply current, calibrated and chopping | 6.31 / 5.11 / 7.78 uA | `proof` | at most 10 uA at typical |
| Whole-period OUT against the held value | 0.028 / 0.098 / 0.022 % | `proof` | at most 0.1 % (project) |
| Input impedance | 585 / 614 / 412 Mohm | `zin` | at least 300 Mohm |
| Input-referred noise at 5 kHz, flicker included | 107.1 / 95.7 / 134.9 nV/rtHz | `noise` | at most 120 nV/rtHz; missed at fast_hot |
| Fitted white floor, printed apart | 80.8 / 75.9 / 86.4 nV/rtHz | `noise` | printed |
| Folded noise of the track-and-hold, an estimate | 279.8 / 248.2 / 328.4 nV/rtHz | `noise` | printed |
| Bench bridge noise, printed apart | 91.0 / 85.2 / 97.3 nV/rtHz | `noise` | printed |
| VG - OA at the operating point with reset released | -72 / +67 / -132 mV | `vgdc` | printed |
| Saturation margin of the input pair and its tail there | 320 / 105 / 198 mV | `vgdc` | above 0 (project) |
| Differential loop phase margin | 88.6 / 89.4 / 88.2 deg | `loop` | at least 55 deg |
| Common-mode loop phase margin | 76.6 / 82.2 / 69.4 deg | `loop` | at least 55 deg |
| Differential margin with a 10 Mohm source | 53.8 / 54.7 / 53.9 deg | `loop` | printed |
| Bias start-up after a 1 us supply ramp | 6.6 / 8.5 / 5.4 us | `startup` | at most 200 us |
| Bias start-up after a 1 ms supply ramp | settled before the supply reaches 90% | `startup` | at most 200 us |
| Pseudo-resistor charge, 0.7 V for 300 us | 0.140 fC at fast_hot | `vgbias` | at most 0.2 fC (project) |
| Output at code 0 and code 127 (subtracting DAC) | +-161 / +-158 / +-164 mV | `polarity` | opposite, correct signs (project) |
| DAC charge per code step | -4.57 / -5.00 / -4.13 fC | `dac` | printed |
| Comparator offset, 20 mismatch samples | sigma 1.36 mV at typical | `comp` | at most 3 mV (project) |
| Chopper phase non-overlap | 33.4 / 41.9 / 30.5 ns | `clkgen` | above 0 (project) |
| C_FB switches open before the chopper leaves reset | 65.7 / 85.3 / 58.4 ns | `clkgen` | above 0 (project) |
| Logic outputs unknown after reset (Icarus) | 0 | `logic` | 0 |

The noise figure is the .noise density of the unchopped CCIA at the chop frequency. The folded-noise figure is an estimate (`scripts/sampled_noise.py`): it takes OA's .noise spectrum and the track path's gain, and assumes that each phase holds OA as it stood at the end of its track window. It is printed and gates nothing.

With five mismatch samples a corner (`signoff sim signoff/altzin.toml proof --samples 5`), all 15 runs finish, with codes 119 or 120 and 6 or 7; the gain lies from 31.543 to 31.895, and the offset is at most 874 uV (fast_hot sample 3). The vgdc operating point with five samples a corner (`signoff sim signoff/altzin.toml vgdc --samples 5`) keeps the pair and tail in saturation by at least 89.5 mV (slow_cold sample 4). In the proof's samples the chopper's ripple shows: the two settle phases before bit 4 differ at OUT by up to 8.4 mV, and the whole-period OUT differs from the held value by up to 0.47% (fast_hot sample 1), which the project row judges without mismatch only.

Not met: the noise row at fast_hot (134.9 nV/rtHz, the shot noise of the input pair's gate current, see doc/design_notes.md); the folded-noise estimate at every corner; the stretch rows (input impedance 412 Mohm at fast_hot against 1 Gohm, gain 31.562 at fast_hot against 31.84 to 32.16). At the crossed corners (`make robust`) the proof finishes at every crossing, but the +-38.2 mV case at typical stops with a time step too small at 4.28 ms, as the comparator's delayed clock resets it in the second search. signoff/pending lists every row that is not met or not built yet, with its reason.

The last sign-off run of a clean clone (`bash .ci/run`, commit 60be29f) took 65 minutes on eight cores after the installs, and earlier runs of the same circuit 59 and 55; four fifths of the CPU time is the 18 proofs, each now 5.34 ms of simulated time for the longer calibration. That is above the 45 minutes aimed for (design notes, run time of the proof). The core layout: 21,842 um2, DRC-clean and LVS-matched (`signoff run signoff/altzin_core.toml`), plotted in doc/altzin_core_layout.png.

## Running it

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, KLayout with its Python module, Magic and Netgen, Python 3 with numpy and scipy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool (`signoff help`). Set up, then run the tests and the whole sign-off:

    make setup build
    make test signoff

`make test` runs the measurement scripts' tests. `make signoff` draws the core (`make layout`), then runs `signoff run signoff/altzin_core.toml` (DRC, LVS, extraction and the core's capacitance row) and `signoff run signoff/altzin.toml`, which runs every bench at every corner on the extracted core and judges each figure against the locked limits. The last line of each is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending. While designing, `make proof CORNER=slow_cold` runs the whole-circuit proof at one corner.

Two longer sweeps run outside CI and write their output, failures too, into robust/: `make robust` runs the proof at the crossed corners of robust/crossed.toml and the +-38.2 mV bridge case at typical; `make crossed` runs each block's short bench at the crossed corners.

## Layout of the repository

| Folder | Contents |
|---|---|
| cir/ | one leaf cell a file, and the levels above them (altzin_ccia.sp, altzin.sp) |
| rtl/ | altzin_cal.sv and its d_cosim wrapper |
| bench/ | ngspice testbenches, one a figure group |
| scripts/ | measurement post-processing (numpy, scipy) |
| tests/ | pytest tests of the scripts; tests/faults/ holds the planted faults that sign-off applies to a copy |
| signoff/ | configuration, the locked limits and the pending list |
| layout/ | the core's layout script (klayout.db) and its plot |
| robust/ | crossed corners and their committed results |
| doc/ | design review table, design notes, layout plot |
