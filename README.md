# altzin

altzin is a microwatt front end for resistive bridge sensors on IHP SG13G2. A capacitively-coupled chopper instrumentation amplifier (CCIA) with a gain of 32 reads the bridge, and a positive-feedback loop (PFL) returns the charge that its input capacitors draw at every chop edge, so the bridge sees several hundred megohms. At enable a successive-approximation search in SystemVerilog sets a chopped 7-bit capacitor DAC that nulls up to 45 mV of bridge offset, then the amplifier passes the signal on. Every analog block is hand-written SPICE on the kit's sg13_lv MOS, cap_cmim and rppd; the logic runs inside ngspice through d_cosim and Verilator.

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

Figures from `signoff sim` runs of the benches named, on the schematic (no block is drawn yet), at the typical corner unless a corner is given. The locked limits are the specification's; the last column says how far inside or outside each figure lies.

| Figure | Value | Run | Source | Limit |
|---|---|---|---|---|
| Whole circuit, +40 and -40 mV bridges, then +-10 mV steps (limit_use) | pending | `proof` | schematic | at most 1 |
| Input impedance | 769 Mohm | `zin` | schematic | at least 300 Mohm |
| Loop phase margin, differential / common mode | 87 / 66 deg | `loop` | schematic | at least 55 deg |
| Loop phase margin with a 10 Mohm source | 56 deg | `loop` | schematic | printed only |
| Input-referred thermal noise at 5 kHz | 92 nV/rtHz | `noise` | schematic | at most 120 nV/rtHz |
| Pseudo-resistor charge at 0.7 V, 300 us, fast_hot | 0.14 fC | `vgbias` | schematic | at most 0.2 fC |
| DAC charge step | -4.57 fC | `dac` | schematic | printed only |
| Chopper phase non-overlap / release order | 33 / 66 ns | `clkgen` | schematic | above 0 |

signoff/pending lists every row that is not met or not built yet, with its reason.

## Running it

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with numpy and scipy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool (`signoff help`). Set up, then run the tests and the whole sign-off:

    make setup build
    make test signoff

`make test` runs the measurement scripts' tests. `make signoff` runs `signoff run signoff/altzin.toml`, which runs every bench at every corner and judges each figure against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. While designing, `make proof CORNER=slow_cold` runs the whole-circuit proof at one corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| cir/ | one leaf cell a file, and the levels above them (altzin_ccia.sp, altzin.sp) |
| rtl/ | altzin_cal.sv and its d_cosim wrapper |
| bench/ | ngspice testbenches, one a figure group |
| scripts/ | measurement post-processing (numpy, scipy) |
| tests/ | pytest tests of the scripts |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
