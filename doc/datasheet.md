# altzin datasheet

altzin is a microwatt front end for resistive bridge sensors on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd). A capacitively-coupled chopper instrumentation amplifier (CCIA) with a gain of 32 reads the bridge, chopped at 5 kHz. A positive-feedback loop returns the charge that the input capacitors draw at each chop edge, which lifts the input impedance to several hundred megohms. At enable a successive-approximation search (altzin_cal, SystemVerilog) sets a chopped 7-bit capacitor DAC that nulls up to ±45 mV of bridge offset; DONE then rises and the amplifier passes the signal on.

This sheet describes the design as it stands: the DC servo that holds OA's unchopped differential after calibration (design review, C6) is not built yet, so the output is specified for the proof's record, 0.6 ms after calibration, and not yet for seconds (see "Limits of this release").

## Block diagram

```
 INP, INN ─► chopper ─► X ─┬─ C_IN ─► VG ─┬─► OTA ─► OA ─► track/hold demodulator ─► OUTP, OUTN (2 pF)
                           │              ├── C_FB ────────── OA           │ DEMP, DEMN
                           └── C_PFL ◄──────────────────────── OA (other side)    └─► StrongARM ─► DEC
                                          ├── DAC (7 b, chopped, VCALH / VCALL) ◄── code ◄── altzin_cal ─► DONE
                                          └── pseudo-resistors, reset switches, leakage sinks
 CLK (20 kHz) ─► altzin_clkgen ─► chopper, DAC, demodulator and comparator phases
 EN ─► altzin_bias ─► OTA and CMFB currents, VCM, RDY
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| EN | input | high runs the bias and starts a calibration; low resets the logic and powers the bias down |
| CLK | input | 20 kHz clock; a chop phase is two CLK periods |
| INP, INN | input | bridge outputs |
| VCALH, VCALL | input | the DAC's two reference levels, 0.35 and 0.2 V, decoupled off chip |
| OUTP, OUTN | output | demodulated differential output, held in the first half of each phase; load 2 pF a side |
| DONE | output | high once the search has set the DAC code |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -10 to 70 C |
| Bridge | 500 kohm arms on a 1.2 V excitation (the bench bridge); its current is not counted |
| Bridge offset nulled | -45 to +45 mV |
| Signal after calibration | +-10 mV at the input |
| Corners judged | typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -10 C, high passives), fast_hot (ff, 1.32 V, 70 C, low passives), each with five mismatch samples where the rows ask; five crossings outside sign-off |

## Results

Transistor figures come from the sign-off run of a clean clone (`bash .ci/run`, commit 84f12b9, 2026-12-21) with the core (chopper, C_IN, C_FB, C_PFL, input pair) extracted from its layout and every other cell from its netlist, at typical / slow_cold / fast_hot without mismatch unless stated; "model" marks the real-number model with parameters from those runs.

| Parameter | typical / slow_cold / fast_hot | Source | Limit |
|---|---|---|---|
| Gain, bridge EMF to output | 31.848 / 31.875 / 31.601 V/V; 31.549 to 31.874 over 15 mismatch samples | `proof`, extracted | 31.36 to 32.64 |
| Offset after calibration, +-40 mV bridges | at most 681 / 654 / 574 uV; at most 820 uV over 15 samples | `proof`, extracted | at most 1500 uV |
| Offset range nulled, residue | -45 to +45 mV, final codes 0 to 127 (0 to 126 at fast_hot), residue at most 0.714 / 0.717 / 0.722 mV | model | |
| Enable to calibrated output | 1.84 ms | `proof`, extracted | at most 5 ms |
| Supply current, calibrated and chopping | 6.29 / 5.10 / 7.69 uA | `proof`, extracted | at most 10 uA at typical |
| Held output against the whole-period mean | 0.021 / 0.039 / 0.037 % | `proof`, extracted | at most 0.1 % |
| Input impedance | 519.4 / 535.2 / 378.9 Mohm; 344.5 Mohm at worst over five crossings | `zin`, extracted | at least 300 Mohm |
| Input-referred noise at 5 kHz, flicker included | 92.3 / 85.1 / 110.9 nV/rtHz | `noise`, extracted, .noise | at most 120 nV/rtHz |
| Folded noise of the track-and-hold | 279.9 / 252.4 / 314.5 nV/rtHz | `noise`, extracted, an estimate | printed |
| Loop phase margin, differential / common mode | 91.2 / 92.4 / 90.1 deg; 68.1 / 70.9 / 60.7 deg | `loop`, extracted | at least 55 deg |
| Differential margin with a 10 Mohm source | 52.3 / 53.3 / 52.2 deg | `loop`, extracted | printed |
| Bias start-up, 1 us supply ramp | 6.6 / 8.5 / 5.4 us | `startup`, schematic | at most 200 us |
| Gain loss, 5 Mohm arms with 100 nF at each output | 0.85 / 0.83 / 1.21 % | model (`make model-records`) | printed |
| Comparator offset | sigma 1.28 mV over 20 samples at typical | `comp`, schematic | at most 3 mV |
| Core area | 25,674 um2 | `signoff run signoff/altzin_core.toml` | |

The noise of the clocked circuit is an estimate from .noise: ngspice has no periodic noise analysis and its devices are silent in transient. The noise row is the .noise density of the unchopped CCIA at the chop frequency, flicker included; the folded-noise figure adds what the track-and-hold folds into the band, from OA's .noise spectrum and the track path's gain (`scripts/sampled_noise.py`), and it is an estimate that gates nothing.

## Curves

Gain loss against the bridge's arm resistance, from the real-number model (`make model-records`), bare and with 100 nF at each bridge output, beside the loaded-bridge formula, eq. (1.4.1) of J. Park, "A 13.2 kSPS Data-Rate 5.1 GΩ Input Impedance Read-Out System for Bridge Sensors", Ph.D. dissertation, Seoul National University, 2023, section 1.4:

![Gain loss against arm resistance](datasheet_loading.png)

Residue after calibration against the bridge offset, -45 to +45 mV in 0.1 mV steps, from the model with altzin_cal:

![Residue against bridge offset](datasheet_residue.png)

Input impedance at the three corners and the five crossings, transistors with the extracted core (`zin` bench):

![Input impedance over the corners](datasheet_zin.png)

Input-referred noise of the unchopped CCIA from .noise, with the folded estimate of the track-and-hold, transistors with the extracted core (`noise` bench):

![Noise spectrum](datasheet_noise.png)

The drawn core (chopper, C_IN, C_FB, C_PFL in common centroid, the interdigitated input pair), 25,674 um2, DRC-clean and LVS-matched:

![Core layout](altzin_core_layout.png)

The curves come from `make datasheet` (scripts/datasheet_plots.py), which runs the zin and noise benches and reads the model's committed records.

## Limits of this release

- After calibration each virtual ground is held at DC by the leakage sinks and the input pair's gate current, and OA's unchopped differential walks over tens of milliseconds; the held output then steps from phase to phase. The DC servo that holds it is not built (signoff/pending, `servo`).
- The folded noise of the track-and-hold is about 2.5 times the noise row (above).
- The stretch rows are missed: Z_in of 1 Gohm (the PFL as built caps Z_in near 800 Mohm at typical) and a gain within 0.5% of 32.
