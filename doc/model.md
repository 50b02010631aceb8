# Real-number model

model/altzin_ccia_model.sv describes the CCIA, its chopped DAC, the track-and-hold and the comparator in SystemVerilog reals, and is driven by the same rtl/altzin_cal.sv as the transistors. It works per chop phase: at each edge the charges are redistributed, and between events the bridge node and OA follow a linear pair of equations whose solution is exact, so a calibration costs a few hundred events. All quantities are differential (P less N) and each capacitance is per side.

## Equations

With s = +1 in phase 1 (XP on INP) and -1 in phase 2, b the bridge output, x = s b the chopped node, g the virtual ground and a the OTA output:

- The DAC puts s U(c) of charge on VG, with U(c) = Q(c)/2 and Q(c) = 2 (127 - 2c) C_u (vcalh - vcall) + Q_0. Code c therefore nulls a bridge offset of e_null(c) = -U(c)/C_IN.
- The charge on VG, Q_VG = C_Σ g - C_IN x - C_FB' a - s U, changes only through the leakage and servo currents. C_Σ = C_IN + C_FB + 127 C_u + C_VG.
- The OTA is first-order: τ_o da/dt = -A (g - g_os) - a.
- The bridge node carries the sensor capacitance and, through the chopper, X: C_sens db/dt + s d/dt (C_XX x - C_IN g + k a) = (e - b)/(R/2) - G_x b, where R is the bridge's differential source resistance, C_XX = C_IN + C_X + C_sw + C_PFL + C_s + C_o, k = C_PFL + C_o - C_s, and G_x is the DC conductance at each X, the leakage of the chopper's devices.
- At a chop edge the X node joins the other bridge output and the two share their charge, while VG's charge and OA stay as they were. The chopper adds its own charge q_1 or q_2 there.
- Settled, OA is a = a_os - G s (b - e_null(c)), with G = C_IN/(C_FB' + C_Σ/A). The charge drawn from the bridge per edge is C_res times the swing at X, with

  C_res = C_XX - G (k + C_IN/A) = C_IN + C_X + C_sw - (G - 1) C_PFL + (G + 1) C_s - (G - 1) C_o - G C_IN/A,

  and Z_in = 1/(2 f_chop C_res), which is a phase's length over C_res, beside 2/G_x for the leakage.
- In reset VG is shorted to OA, X sits at the midpoint and the DAC is parked, so at release VG keeps Q_VG = (C_Σ - C_FB') g_r whatever the chop phase (design review R1). The parked chopper shorts the bridge outputs through R_short.
- OUT follows k_T (-s a) + OUT_0 while TRK is high and holds when it falls. DEC takes OUT > V_cmp when CMP rises.

C_FB' = C_IN/G - C_Σ/A is the feedback capacitance that the settled gain implies; it exceeds the netlist's C_FB by about 0.4 fF at typical (model bench), which is the pseudo-resistors' and reset switches' share. τ_o is set so that the closed loop settles with the measured τ_L: τ_o = τ_L (1 + A C_FB'/C_Σ).

## Parameters

Every parameter comes from the corner at which the model bench runs, from its own runs.

| Parameter | Meaning | Taken from |
|---|---|---|
| C_IN, C_FB, C_PFL | MIM arrays with the wiring in parallel | extracted core netlist; each cap_cmim size evaluated by an AC run of the kit's model at the corner |
| C_X, C_s, C_o, C_VG | wiring at X (to ground and the other X, twice), X to the same-side and opposite OA, VG to fixed nets | extracted core netlist |
| C_sw | the chopper's own capacitance at X | chopper run: C_XX from the charge at edges at +10 and -10 mV, less the netlist's part |
| q_1, q_2 | charge the chopper injects entering each phase | chopper run, charge at the edges at zero input |
| R_short | INP to INN through the parked chopper | chopper run, operating point in reset |
| G_x | DC conductance at each X | chopper run: the steady input current between edges at +10 and -10 mV |
| C_u, Q_0 | DAC unit and left-over charge | DAC bench's charge at codes 0 and 127; the code-64 charge is printed as a linearity check |
| G, A | settled OA over the X swing, and over the VG swing | 1 ohm rig run, values just before each chop edge |
| τ_L | first-order settling of OA after an edge | 1 ohm rig run, whole-phase mean against the settled value |
| a_os | OA's unchopped differential, the OTA's offset with the reset switches' charge lumped in | 1 ohm rig run |
| k_T, OUT_0 | held OUT over settled OA, and held OUT at zero residue | 1 ohm rig run |
| V_cmp | comparator offset | comparator sweep of ±5 mV in 0.25 mV steps |

The model takes the caps of the extracted netlist by size, so the mismatch of single MIM instances in a sample run is not read. C_Σ counts the wiring and the DAC, but not the MOS gate capacitance at VG (the pair, the sinks and the switches), about 1.1 pF at typical by the VG step in a rig run. A Python integration of the same equations (not kept) moved the impedance reading by 0.07% for it with the present loop, and by 9% with a loop four times slower.

## Results

From `make model-records` (model/records/, the run of 2026-12-21 on the final circuit), with the transistor runs on the extracted core and every other cell from its netlist, at typical / slow_cold / fast_hot:

| Figure | typical / slow_cold / fast_hot | Source |
|---|---|---|
| Z_in as the zin bench reads it | 522.8 / 528.1 / 381.3 Mohm | model |
| The same | 512.9 / 537.7 / 379.6 Mohm | transistors |
| Difference (zin_error_pct, the model_zin row at typical) | 1.93 / 1.78 / 0.44% | |
| 1/(2 f_chop C_res) beside 2/G_x | 581.7 / 598.7 / 409.6 Mohm | model |
| DC conductance at each X | 0.167 / 0.017 / 1.414 nS | chopper run |
| Largest residue over -45 to +45 mV in 0.1 mV steps | 0.714 / 0.717 / 0.722 mV | model with altzin_cal |
| Final codes at -45 and +45 mV, steps down | 0 and 127, 0 and 127, 0 and 126; none | model with altzin_cal |
| Gain loss, 5 Mohm arms, bare / 100 nF / eq. (1.4.1) | 0.042 / 0.852 / 0.852%, 0.004 / 0.828 / 0.828%, 0.352 / 1.206 / 1.206% | model |
| Gain loss, 5 Mohm arms with 40 pF over the rig run's windows | 0.343 / 0.290 / 0.712% | transistors |
| The same run replayed, and settled | 0.407 and 0.381 / 0.344 and 0.318 / 0.776 and 0.750% | model |
| Speed against the transistors for one calibration | 47,000 / 48,700 / 54,900 | one run each |

The largest residue is about one code step (0.714 mV with the drawn units at the typical capacitor corner), moved by the OTA's offset, which each trial sees with the sign of its chop phase, and by the comparator's, both divided by the gain. The codes reach 126 at +45 mV at fast_hot, where the DAC's last null lies just above it.

## What the model leaves out

- OA is not limited. The comparator reads only the sign of OUT, and without leakage the charge on VG is the same with OA clipped or not, so only the size of OUT in the early trials differs.
- The leakage currents into VGP and VGN and the servo current are functions that return zero (leakage_p, leakage_n, servo_current). Whatever they return is integrated into the charge on VG at every event, so a record of a second after calibration can show OA's unchopped differential walk and settle once they are filled in. A gate-current model needs each VG's own level, which the differential model doesn't carry; it would add the common level from the vgdc bench's operating point as a parameter. The servo's sensing (OA over whole chop periods, or OUT's phase-to-phase difference) and its steering are not designed yet, so no form is assumed here.
- The loop is first-order. A loop that rings, or an OTA that slews, is outside it, and the impedance row is where that shows.

## Benches

The `model` bench (scripts/model_bench.py) runs at the corner: an AC run of each MIM size, the chopper run (bench/model_chopper.sp), the DAC bench's deck (bench/dac.sp), the comparator sweep (bench/model_comp.sp) and three fixed-code rig runs (bench/model_rig.sp) with a 1 ohm source, a 10 Mohm source and a bridge of 5 Mohm arms with 40 pF from each output. It writes model.params, replays the three rig runs in the model with the same sources and timing, calibrates every bridge offset from -45 to +45 mV in 0.1 mV steps with altzin_cal, and sweeps the gain against bridge arms of 1 kohm to 5 Mohm, bare and with 100 nF from each output.

| Figure | Meaning |
|---|---|
| zin_error_pct | model against transistors, Z_in as the zin bench reads it (whole-phase means of OA times the chop polarity, 1 ohm and 10 Mohm); the model_zin row |
| zin_model_mohm, zin_transistor_mohm | the two readings |
| zin_static_mohm | the model's 1/(2 f_chop C_res) beside 2/G_x |
| gain_model, gain_transistor | held OUT over the EMF, 1 ohm |
| residue_max_mv | largest input-referred offset after calibration over the sweep, OUT over a chop period divided by the gain |
| codes_nonmonotonic | steps of the sweep at which the final code falls |
| code_lowest, code_highest, codes_used | final codes at -45 and +45 mV, and how many codes the sweep reached |
| load_ARM_bare_pct, load_ARM_sensor_pct | gain loss against an ideal source, model, bare and with 100 nF |
| load_ARM_formula_pct | ARM/(ARM + Z_in) with the model's Z_in, the loaded-bridge formula of J. Park, "A 13.2 kSPS Data-Rate 5.1 GΩ Input Impedance Read-Out System for Bridge Sensors", Ph.D. dissertation, Seoul National University, 2023, section 1.4, eq. (1.4.1) |
| load_transistor_pct, load_model_pct | gain loss of the capacitive rig run against the 1 ohm run, transistors and the model's replay |
| load_settled_pct | the same source in the model once settled |
| speed_ratio | transistor CPU time of one calibration over the model's |

The transistors' time for one calibration is priced at the rig runs' CPU seconds per simulated second times the calibration's length; the rig has no logic and no comparator clocking, so the whole circuit takes longer and the ratio is a lower bound. The model's time is the offset sweep's CPU time over its 901 calibrations.

The `logic` bench runs bench/logic_reset.sv and then tb/altzin_cal_tb.sv, which calibrates around the model with the ideal front end of tests/cases/logic_model.params (settling at once, no offsets, no source resistance), so that a bridge set exactly at a code's null gives a residue of exactly zero. It checks both offset signs with both chop phases at reset release, each code boundary at and 1 µV either side of its null, the range ends and beyond, EN dropped in each search, DEC stuck at either level, the phase sequence and its length, and that reset always ends at a mid-phase edge. It prints `failures`.

`make model-records` runs the model bench at the three locked corners and writes the printout, each corner's offset sweep and its loading table into model/records/.
