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

The chop rate is 5 kHz: a phase is two CLK periods. The demodulator tracks in the second half of each phase and the comparator decides 75 us into it. Calibration takes 2 enable, 4 reset, 2 settle and 7 search phases; DONE then rises and the code is held.

## Results

Every figure below comes from the schematic (no block is drawn yet), simulated by `signoff sim signoff/altzin.toml BENCH` on 2026-12-20 at the three locked corners, typical / slow_cold / fast_hot, without mismatch unless stated. The limits are the specification's locked rows.

| Figure | typical / slow_cold / fast_hot | Bench | Limit |
|---|---|---|---|
| Whole circuit, +40 and -40 mV bridges then +-10 mV steps (limit_use) | 0.294 / 0.265 / 0.531 | `proof` | at most 1 |
| Gain, bridge EMF to demodulated output | 31.84 / 31.88 / 31.66 V/V | `proof` | 31.36 to 32.64 |
| Offset after calibration, worse bridge | 440 / 397 / 600 uV | `proof` | at most 1500 uV |
| Final codes, +40 / -40 mV bridge | 119 / 7 at each corner | `proof` | printed |
| Enable to calibrated output | 1.54 ms at each corner | `proof` | at most 5 ms |
| Supply current, calibrated and chopping | 4.33 / 3.64 / 5.31 uA | `proof` | at most 10 uA at typical |
| Whole-period OUT against the held value | 0.058 / 0.054 / 0.031 % | `proof` | at most 0.1 % |
| Input impedance | 763 / 799 / 513 Mohm | `zin` | at least 300 Mohm |
| Input-referred thermal noise at 5 kHz | 91.9 / 86.9 / 106.2 nV/rtHz | `noise` | at most 120 nV/rtHz |
| Total unchopped noise at 5 kHz, with flicker | 174 / 167 / 186 nV/rtHz | `noise` | printed |
| Bench bridge noise, printed apart | 91.0 / 85.2 / 97.3 nV/rtHz | `noise` | printed |
| Differential loop phase margin | 87.1 / 87.4 / 86.7 deg | `loop` | at least 55 deg |
| Common-mode loop phase margin | 65.7 / 84.6 / 60.7 deg | `loop` | at least 55 deg |
| Differential margin with a 10 Mohm source | 55.7 / 56.8 / 55.6 deg | `loop` | printed |
| Bias start-up after a 1 us supply ramp | 6.6 / 8.5 / 5.4 us | `startup` | at most 200 us |
| Bias start-up after a 1 ms supply ramp | settled before the supply reaches 90% | `startup` | at most 200 us |
| Pseudo-resistor charge, 0.7 V for 300 us | 0.14 fC at fast_hot | `vgbias` | at most 0.2 fC |
| Comparator offset, 20 mismatch samples | sigma 1.36 mV at typical | `comp` | at most 3 mV |
| Output at code 0 and code 127 (subtracting DAC) | +-173 / +-169 / +-178 mV | `polarity` | opposite, correct signs |
| DAC charge per code step | -4.57 / -5.00 / -4.13 fC | `dac` | printed |
| Chopper phase non-overlap | 33 / 42 / 31 ns | `clkgen` | above 0 |
| C_FB switches open before the chopper leaves reset | 66 / 85 / 58 ns | `clkgen` | above 0 |
| Logic outputs unknown after reset (Icarus) | 0 | `logic` | 0 |

The gain and offset rows also run five mismatch samples at each corner. In the CI run of `signoff run` (2026-12-20), the typical samples and fast_hot samples 1, 3, 4 and 5 finish inside the limits (gain 31.60 to 31.90, offset at most 844 uV), but all five slow_cold samples and fast_hot sample 2 stop with a time step too small, so both rows stay on the pending list. One typical sample reads 0.105% on the held-output figure, which the project row judges only without mismatch. The stretch rows are not met: the input impedance is 513 Mohm at fast_hot against 1 Gohm, and the gain 31.66 at fast_hot against 31.84 to 32.16. signoff/pending lists every row that is not met or not built yet, with its reason.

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
