# Design notes

Each entry is a failure met while building the design, with its cause and the fix, or the attempts where it stands. Entries written before the core was drawn take their figures from schematic runs; the sections on time-step failures, noise, the operating point, run time and crossed corners take theirs from runs that simulate the extracted core, unless they say "schematic".

## OTA

- **DC gain of 63 dB.** The first two-stage OTA had simple NMOS loads and a short second stage, and the closed-loop gain came out 2.6% low. NMOS on this kit has an Early voltage of only 1.5 to 3 V at 0.45 V drain voltage (PMOS has 10 to 57 V). We cascoded the first-stage loads and lengthened the second-stage NMOS to 8 um: 83 dB at typical, 87 dB at slow_cold and 74 dB at fast_hot, from an open-loop AC run of the OTA.
- **Second stable state.** With VG tied to OA (during reset, or at a DC operating point) the solver found both outputs at VDD: the pair is cut off, D1 falls to ground and the second stage stays off. Two fixed 0.12 uA sources into D1 now turn the second stage on from that state.
- **Common-mode loop at 3 degrees.** The CMFB senses the outputs directly, so its loop gain crosses near the second-stage pole (630 kHz). Long-channel (8 um) CMFB pairs cut its gain and a 208 kohm rppd in series with each Miller capacitor turns the right-half-plane zero into a left-half-plane one: 62 to 79 degrees over the corners, 79 to 88 degrees for the differential loop.
- **CMFB diode off the loads' length.** With 16/32 um loads and the 4/16 um CMFB diode, OA's common level sat 100 mV above VCM at fast_hot (0.547 V against 0.444 V), because the threshold falls with length and the diode no longer copied the loads. The diode now has the loads' length at half their W/L.
- **Common-mode margin with larger loads.** Loads of 12/24 um (2.25 times the gate area, for flicker) slow the CMX node, and the common-mode margin at fast_hot fell to 51.0 deg (`signoff sim signoff/altzin.toml loop --corner fast_hot --schematic`, with the 96/1.5 um pair). CMFB pairs of 0.5/16 um gave 54.5 deg and left the CMFB tail 0.13 V at fast_hot (CTA at 1.189 V). Series resistors of 312 kohm move the Miller zero to 189 kHz, near the common-mode crossover: 68.1 / 71.0 / 60.7 deg common mode and 91.1 / 92.4 / 90.1 deg differential (typical / slow_cold / fast_hot, `signoff sim signoff/altzin.toml loop`, extracted core). 416 kohm gave 67.3 deg at fast_hot but raised the folded-noise estimate from 305 to 338 nV/rtHz (schematic).

## Bias

- **Output current three times too high.** Long NMOS in weak inversion has poor output resistance here (+38% from 0.2 to 0.9 V at L = 4 um), so the first mirrors tracked the pin voltage. The outputs now come from a PMOS copy into a strong-inversion 0.5/40 um NMOS mirror cascoded from VCM, and the core devices are self-cascodes.
- **Mirror ratio moving with the corner (3.8 to 4.9).** Devices scaled by width shift their threshold differently at each corner; identical unit devices with m= fixed it.
- **RDY before the current.** The start-up current that pulled the PMOS gates down also satisfied the run detector, so RDY rose 17 ns after EN with almost no output current. The start-up now pushes into the NMOS diode and the detector compares PMOS copies only.
- **No start at slow_cold.** With the push on the NMOS side, a core cascode gated by VCM (zero until the core runs) made a second zero-current state; self-cascodes gated from the NMOS diode removed it.
- **54 nA disabled at fast_hot.** The wide core device leaked through the gate pull-up; a short-channel footer switch under the core resistor, driven by EN, cut it.

## Comparator

- **Offset sigma 3.17 mV.** With a 4 um2 pair and 0.5 um2 latch devices the latch offsets were divided by a gain of only about 3. A 24 um2 pair and 6 um2 latch devices give 1.36 mV over 20 samples at typical.
- **Decisions not monotonic near zero.** The SR latch sat directly on the StrongARM outputs; equal inverters now buffer both sides.
- **Latch flipping before CK rose.** ngspice's default truncation tolerance took nanosecond steps across the clock edges; the comparator bench sets trtol = 1.
- **Comparator bench stopping at a clock edge.** With 1 fF of wiring added on the self-timed latch nodes, mismatch sample 9 of the comparator bench stopped with a time step too small at 275 us, at a clock edge with the inputs at +-0.5 V (sign-off run of a clean clone). The bench now takes its clock from the proof's bench clock, whose edges carry breakpoints, and all 20 samples finish (sigma 1.36 mV, `signoff sim signoff/altzin.toml comp --samples 20`).

## Virtual ground

- **Reset switch leaking with a clipped output.** A single NMOS across C_FB moved 3.9 fC in 300 us at fast_hot once OA sat near 0.1 V, because its gate-source voltage is then only -0.1 V. Two NMOS in series still moved 1.2 fC. A T-switch, whose middle node a weak PMOS pulls to VDD when off, brought the charge to 0.04 fC.
- **Operating point stalled by the pseudo-resistors.** Four off PMOS in series leave two internal nodes tied only to drains of off devices, and ngspice failed to find an operating point (gmin and source stepping, then transient stepping) in the loop bench. Two devices back to back with 80 um channels leak as little (0.14 fC in the R10 run at fast_hot) and converge.
- **Gate leakage of the input pair.** The thin-oxide pair leaks from each gate, and a pseudo-resistor that stays shut at 0.7 V carries well under a picoampere with a small voltage across it, so the first note here said that VG had no DC level over seconds. The circuit's own operating point says otherwise: VG rises until the leakage finds a way out: 6 to 205 mV above OA in the first design, and 0.15 to 0.3 V in sizing runs of the present OTA without sinks, where the tail leaves saturation at ss 1.08 V. Two NMOS gate-tunnelling sinks (3/3 um, VG to VSS) now take the current and hold VG near OA. The `vgdc` bench searches for the operating point with reset released (`signoff sim signoff/altzin.toml vgdc --samples 0`, extracted core). With the 96/1.5 um pair (Noise) it reads VG - OA of -116 / +8 / -170 mV, pair V_SG 286 / 358 / 204 mV, tail V_DS 561 / 311 / 822 mV, and a smallest saturation margin of 253 / 188 / 134 mV (typical / slow_cold / fast_hot), against -72 / +67 / -132 mV, 322 / 388 / 246 mV, 491 / 228 / 754 mV and 320 / 105 / 198 mV with the 60/3 um pair. With five mismatch samples a corner the margin is at least 132.9 mV (fast_hot sample 3; sign-off run of a clean clone of 84f12b9, extracted core). The loop and noise benches run at the same searched level.
- **vgdc bench resolving sub-picoampere currents.** The first vgdc deck searched a common and a differential VG level on the probe currents. The differential current is the mismatch of the gate currents, a fraction of a picoampere, below the solver's 1 pA current tolerance, so the differential search wandered and left OA split by up to 0.74 V. A tighter abstol (1e-14 or 1e-16) made the operating point fail. The deck now searches the common level only, keeps VGP - VGN following OAP - OAN, and prints the differential probe current.
- **Loop bench with the demodulator holding.** At slow_cold the loop bench's operating point with the demodulator holding failed (gmin and source stepping, then a transient fallback), so pm and cmfb_pm had no figure there. The held OUT has no DC path in that state. A 1 GH inductor from each OUT to its own output gives it the level that tracking leaves and is open at the loop's frequencies: slow_cold then reads 89.4 and 82.2 deg (`signoff sim signoff/altzin.toml loop`).
- **Pair names in the extracted core.** The drawn pair comes back as twelve fingers a side with names from the extraction, so the vgdc deck read no V_DSsat. It now reads it from a replica of one finger on controlled sources at each side's bias.
- **VG below the vgdc bracket.** With the 96/1.5 um pair, whose gate current is smaller, the sinks hold VG about 0.28 V above ground at fast_hot, below the 0.3 V start of the vgdc deck's search, and the deck found no sign change at any of the five samples. The search now starts at 0.15 V, and the replica is one 8/1.5 um finger.
- **Charge moved while OA clips.** Once fast_hot mismatch sample 2 ran to the end (see "The first step of an edge after a long step"), its second calibration ended at code 5 instead of 6 or 7, with an offset of 1580 uV against 1500 and a held-output error of 0.34% (scratch run of the sign-off deck, extracted core). After DONE, OUT alternated between two levels 70 to 80 mV apart from one chop phase to the next: OA carried a steady differential of about -40 mV, which the demodulator turns into a ripple at the chop rate, and the comparator, which decides in one phase, read it as 1.2 mV of input. The first calibration of the same run shows no such step. A run saving OA and VG showed where it came from: in the settle phases and the first trials OA clips at 0.84 to 1.05 V, the OTA no longer holds its virtual ground, and VGP - VGN moves to -4.7 to +6.3 mV from phase to phase instead of its 0.24 mV. The gate currents into VG are exponential in VG: the sinks carry about 41 pA a side at fast_hot (scratch operating point of the vgdc deck, sample 2), so a few millivolts change them by picoamperes, and over the 300 us of clipping that moves some femtocoulombs onto C_FB, where it stays. Attempts:
  - Sinks of 6/6 um and of 9/9 um in place of 3/3 um (four and nine times the area), on the reasoning that the sinks' gate-current mismatch (1.27 pA between the two sides in sample 2) drives the step: offset 1587 and 1589 uV, code 5 both times, the ripple 69 and 66 mV, and the gain down to 31.50 and 31.41 from the extra gate capacitance on VG. The mismatch of the sinks is not the cause; withdrawn.
  - A re-centring reset, the fallback that the design review names for this (R10): after the bit-5 decision the logic returns to its reset step for one phase with the chopper and DAC parked, which clears the charge on C_FB; as at enable, reset ends halfway into the first of two settle phases, and the search goes on with bit 4. By then the residue is within the DAC's 32 lowest codes, so OA no longer clips. Calibration takes three phases longer (1.84 ms). fast_hot sample 2 then ends at codes 120 and 6 with 868 uV, and the worst fast_hot offset falls from 1050 to 874 uV (`signoff sim signoff/altzin.toml proof --corner fast_hot --samples 5`, extracted core). Kept.

## Noise

- **Flicker of the first-stage loads.** With 5 um2 NMOS loads the unchopped noise at 5 kHz was 196 nV/rtHz. Loads of 19 um2 brought it to 174 nV/rtHz.
- **Flicker counted out of the noise row.** The row first printed a white floor fitted under the flicker slope, 92 to 106 nV/rtHz, while the .noise density at 5 kHz read 167 to 186. Chopping at 5 kHz returns the density at 5 kHz to the band, so the row now reads the density at 5 kHz, flicker included, and prints the fitted floor apart.
- **Cutting the flicker.** The input pair went to 60/3 um a side in twelve fingers (180 um2), its tail to 2 uA, the first-stage loads to 8/16 um with 8/2 um cascodes, and the Miller capacitors to 2.7 pF to keep the crossover near 30 kHz with the doubled pair current. `signoff sim signoff/altzin.toml noise` at the three corners, with the extracted core: 107.1 / 95.7 / 134.9 nV/rtHz (typical / slow_cold / fast_hot). fast_hot misses the row.
- **What is left at fast_hot.** A .noise run at 5 kHz with each device's contribution (fast_hot, extracted core, at the searched operating point) splits the 134.9 nV/rtHz, input-referred, into: the shot noise of the pair's gate current, 72; the same current leaving VG through the leakage sinks, 56; the pair's flicker, 60; the pair's thermal noise, 58; the first-stage loads, 47. An operating point of one pair finger at fast_hot has 3.9 pA of gate current, mostly gate-to-source overlap tunnelling at a V_SG of only 0.25 V, so about 47 pA a side, and the sinks return 41 pA a side. The gate current is shot noise of 2qI, which the input capacitors integrate, so it reads i_n/(2 pi f C_IN) at the input. Any path that takes the current off VG adds at least as much again, so a quieter sink or the pseudo-resistors alone can't help. Trading area for leakage moves the total little (the gate share grows with the area, the flicker share falls with it), and more tail current helps only the 58 and part of the 47.
- **Attempts at fast_hot** (`signoff sim ... noise --corner fast_hot --schematic`, where the unchanged design reads 140.5): tail at 3 uA, 142.3 (the white floor fell from 84.6 to 73.5, but VG settled 103 mV above OA instead of 120 mV below, and the gate current rose with it); pair at 40/4.5 um (same area, a third less overlap), 158.7 (the white floor rose to 96.4 as the pair left weak inversion); with the sinks left out the noise bench found no operating point in its bracket. Meeting the row at fast_hot needs a larger C_IN (the gate share falls as 1/C_IN, but C_IN is the drawn array) or an input device with a thicker oxide, which has no headroom at 1.08 V. The row went on the pending list with its best figure, 134.9. The entries below meet it.
- **Larger capacitor units.** The C_IN and C_FB units went from 8.1 to 9.05 um (99.7 to 124.3 fF, C_IN 3978 fF), C_PFL from 8.15 to 9.11 um (Input impedance), and the DAC unit from 2.2 to 2.46 um (7.6 to 9.47 fF), so that the DAC still spans +-45 mV. With the OTA unchanged, `signoff sim signoff/altzin.toml noise` (extracted core) read 100.7 / 91.8 / 121.5 nV/rtHz. At fast_hot the gate-current share fell as 1/C_IN (the pair's from 64.5 to 51.8, the sinks' from 56 to 45), but the pair's thermal and flicker noise fell by only 3.5%, because the DAC (1.2 pF a side), the pair and the wiring also load VG, so the noise gain fell by a few percent only.
- **Where the loads stood.** Of the 121.5 nV/rtHz at fast_hot the loads gave 45 (thermal 37, flicker 25); without them at all it would have been 112.9. Their thermal part is set by headroom. Under D1 at 0.245 V at fast_hot the load has 0.159 V against a V_DSsat of 0.177 V and its cascode 0.085 V against 0.133 V, so there is no room for a larger overdrive and a smaller g_m. Loads of four times the area at the same W/L (16/32 um) halved their flicker (17.8 to 9.0 nV/rtHz a device) and gave 119.6 (extracted core). A 3 uA tail with loads of W/L 0.75 gave 119.0, with OA's common level 70 mV high: the pair's thermal noise fell from 65.5 to 56.7, but its V_SG rose by 18 mV and the gate currents of the pair and the sinks rose with it (51.8 to 58.6, and 31.8 to 35.9 a sink). Neither was kept.
- **A wide, short input pair.** One finger of the 60/3 um pair at fast_hot carries 3.26 pA of gate current: 1.82 pA through the source overlap, 2.05 pA through the channel, and 0.62 pA back through the drain overlap (operating point of the noise deck). All of it rises with V_SG, and the channel part with the area. In weak inversion a wider and shorter device of similar area runs at a lower V_SG for the same current. `signoff sim signoff/altzin.toml noise --corner fast_hot --schematic` with the larger units and the loads unchanged, W/L in um a side: 60/3, 125.2; 60/2, 119.0; 72/1.5, 117.9; 84/1.5, 117.5; 96/1.5, 117.6; 108/1.5, 118.3; 96/2, 119.6; 120/1.2, 118.7 nV/rtHz. 96/1.5 also reads 94.4 and 85.9 at typical and slow_cold, against 100.7 and 91.0 for 60/3 (schematic). The pair's output resistance does not set the OTA's gain here. An open-loop AC run of the OTA (scratch deck, schematic) gives 90.4 / 92.0 / 77.4 dB at 10 Hz with 96/1.5 against 89.5 / 90.8 / 76.5 dB with 60/3, where the loads and cascodes run below saturation at fast_hot.
- **What was kept.** The pair is 96/1.5 um a side in twelve 8 um fingers (144 um2), the loads 12/24 um (288 um2) with a 6/24 um CMFB diode, and the Miller series resistors 312 kohm (OTA). `signoff sim signoff/altzin.toml noise` at the three corners, extracted core: 92.4 / 85.1 / 110.9 nV/rtHz (typical / slow_cold / fast_hot), with a fitted white floor of 69.8 / 65.1 / 74.8. At fast_hot the 110.9 splits into the pair, 96.2 (thermal 58.7, flicker 60.7, gate current 46.0), the sinks, 38.4, the loads, 34.9 (thermal 31.8, flicker 14.3), and the anti-latch sources, 14.4. The supply current of the bias and OTA at the vgdc operating point is 6.29 uA at typical, as before.
- **Sampled noise.** The track-and-hold samples OA twice a chop period, and OA's noise is flat up to the loop's 30 kHz crossover, so the held output folds the odd multiples of 5 kHz into the band. `scripts/sampled_noise.py` estimates it from OA's .noise spectrum and the track path's gain: 279.6 / 251.8 / 314.4 nV/rtHz (the noise runs above). Cutting it needs a track bandwidth near the chop rate, but OUT must settle to 0.01% in the 50 us track window, which needs about 29 kHz. The figure is printed, not gated, and the integrate-and-hold that would cut it is not built.

## Input impedance

The PFL leaves C_res = C_IN + C_X - (G - 1) C_PFL + (G + 1) C_s - (G - 1) C_o (architecture, signal path). The core's configuration prints the wiring's part, E = C_X + (G + 1) C_s - (G - 1) C_o, as cres_excess. With C_PFL = C_FB + E/(G - 1), C_res comes to C_IN/G, so Z_in can't exceed 1/(2 f_chop C_IN/G): 804 Mohm with 124.3 fF units at the typical capacitor corner, 893 Mohm at bcs and 732 Mohm at wcs.

- **C_PFL.** The drawn core reads E = 54.8 fF (C_X 105.8 fF, less the coupling to the opposite output; `signoff run signoff/altzin_core.toml`), so C_PFL should be 1.77 fF above C_FB, a 9.115 um unit. Centred on the unit grid, a unit of that side lands half a grid step off the 5 nm grid, and DRC failed on its MIM, plate and via shapes; sides in 10 nm steps stay on the grid. C_PFL is 9.11 um, 1.64 fF above C_FB, which leaves C_res 3.8 fF above C_IN/G.
- **Figures.** `signoff sim signoff/altzin.toml zin` (extracted core) reads 517.0 / 535.5 / 380.7 Mohm (typical / slow_cold / fast_hot), against 585 / 614 / 412 Mohm with the 99.7 fF units. At the crossings (`signoff sim robust/crossed.toml zin --corner ss_hot_low,ff_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs --samples 0`) it reads 497.2, 461.3, 449.7, 590.6 and 344.9 Mohm, the last at ff 70 C with worst-case passives.
- **The 1 Gohm stretch.** It needs C_res below 100 fF, so C_PFL must move toward (C_IN + C_X)/(G - 1), with a trim for the corners, because a PFL that returns more charge than C_IN draws turns Z_in negative. That is a later mode and is not built.
- **Over-compensation at ss with best-case passives.** At ss_cold_bcs the held reading of Z_in (zin_held_mohm, from the demodulated OUT) is -10.6 Gohm, while the locked figure, which reads OA over whole phases, is 590.6 Mohm (the crossed run above). By the end of each phase the PFL there returns a little more charge than C_IN draws. The loop bench's differential margin with the 10 Mohm source is 50.1 deg at that crossing (`signoff sim robust/crossed.toml loop --corner ss_cold_bcs --samples 0`), and 52.3 / 53.3 / 52.2 deg at the three corners.

## Core layout

- **TopMetal1 shield beside the larger units.** The cmim PCell insets its TopMetal1 plate by 0.27 um at 8.1 um but by only 0.115 um at 9.05 um, so the 1.64 um VSS shields between rows stood 1.545 um from the plates and DRC failed (TM1.b). The rows are now 4.75 um apart instead of 4.5 um. The core is 25,674 um2 and passes DRC, LVS and its cres_excess row (54.8 fF against 80 fF).
- **Pair.** The 96/1.5 um pair is drawn as before, ABBA ABBA ABBA with a dummy at each end, in 8 um fingers; the gate buses and the well follow the finger width.

## Benches and simulation

- **Impedance read from OUT.** The first zin deck averaged the demodulated OUT, which skips the first half of each phase where X settles. On this design it read about 23 Gohm where OA times the chop polarity, averaged over whole phases, gives well under 1 Gohm.
- **Time step too small in the whole circuit.** The proof transient stopped with a time step of 1e-18 s and no recorded cause, at a switching edge somewhere between 0.5 and 5.4 ms depending on the settings. A larger gmin, a larger iteration limit, a tighter truncation tolerance, a second-order method and smaller maximum steps only moved the failure. Runs cut short at a failing edge showed three contributors, each removed in turn:
  - The RDY detector's 1.6 Mohm rppd string hung from VDD with its body at VSS, so the resistor model's internal nodes stood 1.2 V off their control node and warned of it (vmax) just before each failure. With ideal resistors, or with the string's body in an n-well at VDD, the failing edge passed; the body is now at VDD.
  - Stack nodes in the comparator's latch and in the gates of the clock generator and DAC had only their junction charge; 1 fF wire loads were added.
  - The default sparse solver: with KLU the same failing edge passed, so the proof deck selects KLU (the noise bench can't use it).
  - At slow_cold the run still stopped at a CLK edge at 4.4 ms. CLK and EN had come through 1 kohm onto nothing but the gate loads; the benches now add 100 fF of pad and wire on each pin, and the proof runs through at all three corners (`signoff sim` of `proof` at each corner, schematic).
  - These changes moved the failures without removing them. The diagnosis and the fix are in the next section.
- **Impedance bench stopped at typical.** The zin transient stopped with a time step too small at 0.9 ms, at a chop edge, with the 1 ohm source (trouble named at the input node), while slow_cold and fast_hot ran through. The zin deck now selects KLU, as the proof does, and runs at all three corners (`signoff sim` of `zin`, schematic: 763, 799 and 513 Mohm).
- **Whole-circuit runs cut off by the run limit.** With eight simulations sharing the machine, a proof run takes about 30 minutes, and sign-off's default limit of 30 minutes a run stopped the nominal proofs of one CI try before they wrote their data. The proof and zin benches now allow 90 and 60 minutes.
- **Behavioural source in a bench.** A B-source that multiplied OA by the chop polarity switched abruptly at every edge and made the zin transient fail; the product is now formed from the saved waveforms after the run.
- **Port names reused inside cells.** ngspice ignores case, so internal nets such as `ph1b` and `park` in the clock generator and the DAC were shorted to ports; the phases stuck and the supply drew 159 uA. Every internal net was renamed.
- **Charge from a measured integral.** In the DAC bench `.meas integ` of a source current moved by several percent with reltol and the integration method. The bench copies each current onto 1 pF with an F element instead, which the simulator integrates as it integrates the array.
- **Run time of the whole circuit.** The first DAC had 50 transistors a bit, 350 of the 570 in the proof, and the proof ran at about 6 minutes per simulated millisecond. The bit drivers were cut to 28 transistors; the low-side switch gate follows the high-side gate through one inverter.
- **Polarity bench stopped during the supply ramp.** With the larger units and the new OTA the polarity bench stopped with a time step too small at 1.58 us at typical, in its 10 us supply ramp, with VDD at 0.19 V and nothing switching. Reverting either the DAC unit or the OTA, or ending the ramp at 10.01 us, let it run. A copy of the kit's PSP103 compiled with a check on each device's currents and voltages showed a rejected Newton iterate in the clock generator's long-channel break-before-make inverters (altzin_clkgen_slow) and the gates after them, with nodes at tens of volts, as their inputs crossed threshold at a few hundred millivolts of supply. That copy ran through, so it did not place the stop itself. Attempts: the ramp in 0.5 us segments passed at typical and fast_hot but stopped at slow_cold at 3.72 us; steps held to 1 us or 0.5 us with one segment stopped at typical at 1.55 us, or at slow_cold at 3.68 us with the ramp ending at 10.01 us; exciting the bridge with the supply still stopped at both corners. The ramp is now written in 0.25 us segments, each corner a breakpoint, and the bench ran through at the three corners and with the ramp ending at 9.99 and 10.01 us at typical and slow_cold and at 10.01 us at fast_hot (`signoff sim signoff/altzin.toml polarity` and scratch copies).

## Whole-circuit time-step failures

The landed proof still stopped with "time step too small" in six of the fifteen mismatch samples, in the +-38.2 mV run at typical (255 us) and at the crossed corners ff 1.32 V -10 C (555 us), ff 1.08 V 70 C (1.855 ms) and ss 1.08 V 70 C (5.13 ms). We bisected it on scratch decks made from the sign-off run deck of the schematic design, which are not kept. They are listed here by what was swapped, and every stand-in was for diagnosis only.

- **A quick case.** The ff 1.32 V -10 C proof stops within a minute of CPU, at 255 or 555 us. One failing run says little, because any change to the circuit or the options moves the step sequence and with it the failure. We therefore ran each variant with 6 to 12 perturbed clocks (edge times and the CLK phase shifted by a few ns), up to 870 us, and counted the runs that stopped. The unchanged circuit with the logic replaced by sources stopped in 7 of 12.
- **The logic is not needed.** With the d_cosim logic and its bridges replaced by sources that play the same sequence, 7 of 12 runs still stopped. With the logic the same failures occur, so the cause is analog.
- **The comparator is needed.** Without altzin_comp (CKC loaded by 10 fF) all 8 runs finished. With its inputs tied to one ideal level, it still stopped.
- **Not the resistors, supply decoupling or solver.** Ideal resistors in place of every rppd (5 of 8 stopped), 21.6 pF of MIM across VDD (7 of 8), the default sparse solver (5 of 8, at exactly the same time points as with KLU), itl4 of 4 or 100, maxord 2, rshunt 1e14 and a 10 fF load on DEC all left the failures in place.
- **The comparator's back end on the supply.** With the comparator's PMOS bulks on a separate ideal n-well supply, 6 of 6 finished. Bisecting over the devices left the DEC driver: with its bulk alone moved, 11 of 12 finished.
- **What fails.** A copy of the kit's PSP103 Verilog-A, compiled with a check that prints any device whose current or charge is NaN or above 1 kA, named the culprit in every failing run. The first device to report is the comparator's DEC driver, with its drain at +1349 V and its gate (hold_b) at -117 V in one Newton iterate. Every failing step is the third or fourth after a CLK edge breakpoint (1.8, 3.5, then about 7 ns), or 70 to 110 ns after a rising edge, where the delayed clock resets the comparator. In such a step the whole chain switches at once: clock buffers, the comparator's clock, the StrongARM, its self-timed reset, the SR latch and DEC. Newton on that chain of gain stages, with no voltage limiting in the kit's compiled PSP, throws the latch nodes to hundreds of volts and then to NaN. ngspice's OSDI load evaluates its devices at the last iterate (CKTrhsOld), so every retry at a shorter step starts from the NaN and fails too, down to 6e-19 s. The unmodified Verilog-A compiled here fails in the same runs, so the kit's compiled model is not at fault.

The fix keeps every step short while gates switch, without touching the circuit's waveforms:

- The bench clock is a PWL whose 20 ns edges are cut into five collinear segments, followed by flat points every 10 ns from 20 to 160 ns after a rising edge and every 8 ns from 5 to 45 ns after a falling edge (`scripts/bench_clock.py`, which writes `bench/clock.inc`). Each point is a breakpoint after which ngspice restarts with a short step. The waveform is the same trapezoid. EN's 5 ns edges are written in 1 ns segments for the same reason.
- Attempts, each on the 12 perturbed stand-in runs unless stated: edges in 2 segments, 3 of 12 stopped (one at the EN edge); in 4 segments, 1 of 12; in 10 segments, none, but the whole proof then still stopped 110 ns after a rising edge at typical +-38.2 mV (5.38 ms) and at ss 1.08 V 70 C (3.78 ms). With flat points after each edge (then every 5 ns for 250 ns after a rise and every 4 ns for 60 ns after a fall) all 12 stand-in runs and the whole proofs at those two cases and at ff 1.32 V -10 C finished. The sparser grid above (five segments, 10 ns and 8 ns) also passed all 12 stand-in runs and costs fewer points.
- The comparator is clocked only while the search runs: altzin_cal raises a compare enable from the settle phase to the end of the search, and the comparator clock is NAND3(TRK, CLK delayed, compare enable). Outside the search its whole chain stands still, so a clock edge there can't start the failing step, and the held output sees no comparator kick after calibration.

The circuit's regenerative chain is what the design needs; the fault is a step across it that the simulator can't recover from.

### A latch moved by one step

With the grid above, the typical proof finished but the +40 mV search ended at code 111 instead of 119, 6.3 mV off. A run saving the comparator's nodes showed why. At 1080.37 us, at the first corner of a rising CLK edge, after a step of 0.49 us, ngspice took one step of 0.76 ns. In that one step the comparator's finished latch went from set to reset, the StrongARM evaluated and the SR latch turned DEC to 'drop' with OUT at +165 mV, while CLK had moved only 40 mV and no gate had an input change. The same run with the default sparse solver did the same. With 1 fF of wiring on the latch nodes it did the same.

The cause was the proof's `xtrtol=7`. It had raised the truncation tolerance from 1 (which ngspice sets when XSPICE devices are present) to its default of 7, which had cut the proof's run time by about a quarter. With the tolerance at 1 the first step after that breakpoint is 0.02 ns, and the run passes the edge with the latch nodes moving less than 0.3 mV. A run with the step capped at 50 ns also passed, at 2.6 times the time points. The proof now keeps the tolerance at 1. The instrumented model was not run on this case; the likely mechanism is the one above, Newton's method on a regenerative chain with no voltage limiting, which here converged to the chain's other stable state instead of to NaN.

### The first step of an edge after a long step

Two runs still stopped with a time step too small after the grid above, each at a breakpoint of the bench clock: fast_hot mismatch sample 2 at 1.480 ms, at the first corner of a rising CLK edge (`signoff sim signoff/altzin.toml proof --samples 5`), and the crossed corner ff, 1.32 V, -10 C at 3.130 ms, 50 ns after a rising edge (`make robust`).

- **Where.** The fast_hot sample 2 deck, rerun saving every node, stopped at the same time point (1.48037 ms, steps of 6.25e-19 s). The step into the edge's first corner was 0.35 us long after a run of 0.5 us steps, and across it the largest node change in the whole circuit was 9 uV, on VG. Nothing was switching: the comparator stood reset and CLK had not yet moved. Every retry from that corner failed, down to the smallest step, as when a Newton iterate of a PSP device has gone to NaN (above).
- **A one-edge test.** A flat PWL source on a resistor adds breakpoints and changes nothing else. With no corners of its own (0 and 2 ms only) the deck stopped exactly as before. With corners 100 and 20 ns before that one edge, or 1 us before it, or 300, 100, 30 and 10 ns before it, the run passed the edge and went on to 1.49 ms. A breakpoint changes no step that ends before it, and the run with no added corners took the same 20,865 points to the same stop, so the runs differ only from the first added corner on: after a long quiet step, the first short step of an edge fails.
- **Fix.** The bench clock now has two flat points before each edge, 100 and 20 ns ahead (`scripts/bench_clock.py`), so no edge starts right after a step of half a microsecond. With it the whole proofs of fast_hot sample 2 and of ff 1.32 V -10 C run to the end (scratch runs of the sign-off decks, extracted core), and the typical proof's figures stay put: gain 31.8655 against 31.8628, offsets 635.3 and 74.7 uV against 634.7 and 73.6.
- The proof that fast_hot sample 2 now completes shows a calibration error that its stop had hidden; see "Charge moved while OA clips" under Virtual ground.
- **Still stopping.** With these points and the re-centring reset, the 18 locked proofs and the five crossed corners ran to the end (gain 31.537 to 31.866, offset at most 705 uV, codes 119 or 120 and 6 or 7, in a `make robust` record since replaced), but the +-38.2 mV case at typical, which finished before both changes, then stopped at 4.280 ms, 70 ns after a rising CLK edge in the second search, where the comparator's delayed clock reset it. That is the kind of step that the flat points after each rising edge are there to keep short. Its cause is in the next section, and the clock path after it removed it.

### Slow ramps in the clock path

Every stop left after the grid above came 30 to 110 ns after a rising CLK edge, as the output of an RC delay cell ramped slowly through the threshold of the next gate on no breakpoint: the non-overlap delay at a chop edge, and the comparator clock's two delay cells at a mid-phase edge in a search (the +-38.2 mV stop at 4.280 ms). In a run saving every node (typical sample 1 of the chgtol trial, chop edge at 0.780 ms) ngspice grew its step to 2 ns on those ramps, an inverter moved from 0.05 to 0.28 V in one step, and the next step failed to the smallest step. A first trial timed only the comparator from the logic (CKC = NAND(CMP, CLK)): the typical proof took 72,522 points against 96,558 and the +-38.2 mV case finished, but the slow_cold held-output error read 0.104% against 0.1%, because TRK and the chopper phase fell within the same nanosecond and OUT stepped by -0.31 mV as the track switches opened while OA moved. It was not kept then; the clock path below takes up both parts.

## Clock path

Every event in the clock generator now follows a CLK edge through gates with edges of a few nanoseconds at most. No RC cell or current-starved gate sets a delay.

- **Comparator clock.** altzin_cal drives CMP from one flop on the falling CLK edge: it rises 75 us into a trial phase and falls 25 us into the next phase, and CKC is a buffered copy of it (comparator timing, below). A first version raised CMP at the mid-phase edge and made CKC = NAND(CMP, CLK), which kept the self-timed comparator; its latch stopped runs (below). The Icarus reset test passes unchanged.
- **Hold, then break, then make.** The non-overlap pair is two AOI21 gates. Each phase waits for the other's polarity drivers to fall and two long-channel (2 um) inverters after them, and a new CHOP level reaches the AOI gates only while track_open is high, which rises two long-channel stages after the driven TRK has fallen. While the demodulator tracks, the pair holds its state. `signoff sim signoff/altzin.toml clkgen` (schematic): non-overlap 2.6 / 3.3 / 2.4 ns, track switches open before the first chopper or polarity switch turns by 2.7 / 3.5 / 2.4 ns (new project row `track_before_chop`), C_FB shorts open before PARK falls by 2.7 / 3.4 / 2.4 ns (typical / slow_cold / fast_hot). PARK leaves reset through NOR(RST_D, RST two slow stages late).
- **TRK and TRKB together.** TRKB came from TRK_D through one driver and TRK through an inverter and a driver, so at slow_cold TRKB rose 0.3 ns before TRK fell. In that gap the PMOS track devices' gate edge pushed MP and TP up by 0.28 V while the NMOS still conducted, and OUT stepped by -0.27 mV at a 158 mV level (a run of the polarity deck saving the demodulator's nodes at slow_cold, schematic). An always-on transmission gate in place of the inverter on the TRKB side gives both the same two stages: the step fell to -0.10 mV at slow_cold and +0.05 mV at fast_hot at 160 mV.
- **Dummies tried, not kept.** Half-size shorted dummies on OUT, driven by the opposite phase, cut the fast_hot step to +0.006 mV but left -0.11 mV at slow_cold, and their gate current drooped the held OUT by 0.11 mV over the 49 us of hold at fast_hot (same runs).
- **Comparator on the tracked node.** The held OUT at fast_hot drooped by 0.42 mV in 49 us at a 163 mV level, 0.26%, with the comparator's 24 um2 input gates on OUT; with the comparator left out the droop was 0.012 mV. The comparator now reads DEMP and DEMN, the demodulator's nodes ahead of the track switches, which OA drives and which equal OUT while the demodulator tracks, where the comparator decides. Its gate current no longer loads the held OUT.
- **Supply ramp in segments.** With the changes above, the polarity deck at slow_cold stopped with a time step too small at 3.36 us, during the supply ramp at about 0.36 V, for every variant tried, including the original track drive; the same deck had passed before with the dummies. With the ramp in 0.5 us segments those runs finished, but after the capacitor-unit change (Noise, below) the polarity deck stopped at 1.58 us at typical with one segment and at 3.72 us at slow_cold with 0.5 us segments; a scratch build of the kit's PSP model that reports runaway iterates named the clock generator's long-channel inverters at a few hundred millivolts of supply. With 0.25 us segments and the proof's charge floor, the crossed corner ss with best-case passives stopped at 3.83 us; the same build of the PSP model named the clock generator's NOR gates that force the chopper phases in reset, at 0.42 V of supply. Every bench that ramps the supply now takes it from bench/supply.inc, whose corners are breakpoints; with 0.1 us segments that deck ran through the ramp, and the segments are now 50 ns (next entry). The waveform is the same 10 us ramp.
- **Bias start-up at slow_cold sample 4.** In a run of the 18 locked proofs on the clock path above (`signoff sim`, extracted core), slow_cold sample 4 stopped with a time step too small at 41.28 us, 1.3 us after EN rose; the other 17 ran to the end. The bias's run detector compares two currents of about 30 nA and ramps at about 1.3 V/us as the core current grows; the NAND of run and EN and the RDY inverter after it switch on that ramp, with steps of about 50 ns. The deck rerun with the build of the kit's PSP model that reports runaway iterates named the RDY driver (drain iterate 118 V), the clock generator's NAND of EN and RDY (its stack node at -3366 V) and then every gate on EN. RDY had no wire load, only the gates it drives. Attempts, each on the first 60 to 70 us of the 18 decks: 10 fF of wire on RDY, which runs from the bias to the clock generator, and 2 fF on the NAND's output let sample 4 pass, but slow_cold sample 1 then stopped at 3.98 us, in the supply ramp at 0.43 V; the same wires with ngspice's default charge floor passed all 18; the supply on from the operating point instead of a ramp failed the transient's operating point at fast_hot samples 1 and 2 (of the five run); the wires with the supply in 50 ns segments passed all 18, and were kept. The segments come from scripts/bench_supply.py, with tests.
- **Figures.** The 18 locked proofs on this clock path, with the wires and supply segments above (`signoff sim signoff/altzin.toml proof --samples 5`, extracted core, the shorter record and the charge floor of "Run time of the proof"), all run to the end. Without mismatch: held-output errors of 0.021 / 0.039 / 0.037% (typical / slow_cold / fast_hot) against the 0.07% that leaves 30% margin, gain 31.848 / 31.875 / 31.601, offsets of at most 681 / 654 / 574 uV, codes 119 and 7, 120 and 6, 119 and 7. Over the 15 samples the gain lies from 31.549 (fast_hot sample 3) to 31.874 and the offset is at most 820 uV (typical sample 2). With mismatch the held-output error reaches 0.089% at typical (sample 4) and 0.29% at fast_hot (sample 2): there OA carries an unchopped differential after calibration, which the demodulator turns into a phase-to-phase step (design review C6, the servo not built yet); the project row judges the error without mismatch.

## Run time of the proof

The locked gain and offset rows run the proof at three corners with five mismatch samples each, plus the nominal runs: 18 proofs a sign-off, each single-threaded. With eight runs sharing the eight cores a time point costs about 16 ms, against about 14 ms with a few runs.

- **Where the points go.** In the first 1.3 ms of a typical proof with the clock path timed from CLK edges (a scratch run saving every time point, extracted core), a CLK period takes 400 to 500 points: 120 to 140 in the 15 ns after the logic answers (30 to 45 ns after the edge, the bridges' 3 ns edges and the gate cascades behind them), 30 to 55 on the CLK ramp itself, 50 to 95 at the falling edge, about 50 on the flat points after a rising edge, and 50 to 100 in the quiet halves at the 0.5 us maximum step. Before the clock path changed, a typical 5.34 ms proof took 76,779 accepted points, and a quarter of a quiet CLK period's points went to the RC delay cells' slow ramps.
- **Earlier attempts** (each with the RC-delay clock path, all withdrawn): truncation tolerance 7 (a latch changed state in one step, above); reltol 1e-3 (a third fewer points, but fast_hot stopped at 1.755 ms); chgtol 1e-13 (half the CPU time once the bench's supply ramp had breakpoints, but five of 11 runs stopped on the delay cells' slow ramps, and the comparator clock timed by the logic alone did not cure the chop-edge stops); a maximum step of 2 us (7% fewer points).
- **A shorter record (kept).** The +-10 mV steps follow the second calibration only, and the first one holds its bridge for 300 us, for its offset, which is read with the second calibration's gain. The proof simulates 4.74 ms instead of 5.34. It had been withdrawn because the held-output error was then measured after one calibration only while it sat at its limit at slow_cold; with the clock path below it has margin. `scripts/proof_figures.py` takes a calibration with one bridge level or three, with known-answer tests of both.
- **chgtol 1e-13 in the proof deck (kept).** With the clock path timed from CLK edges the proof took 39,313 / 39,206 / 39,370 accepted points against 56,973 / 56,867 / 56,105 at the default 1e-14 (typical / slow_cold / fast_hot, `signoff sim` of the scratch deck, extracted core), 12 against 17.5 minutes with seven runs on the machine. The figures it moved: gain +0.007, +0.010 and +0.012 V/V; held-output error 0.023 / 0.041 / 0.037% to 0.0095 / 0.053 / 0.059%; the slow_cold +40 mV search ended at code 119 instead of 120 (offset 713 against 12 uV, a residue within one step of a code boundary); the other codes and offsets within 10 uV. It needs the supply ramp in segments (bench/supply.inc). With the self-timed comparator, an ordinary PULSE clock at this floor let the comparator's latches change state in single steps across CLK ramps and the searches ended at codes 58 and 62, while the same proof at the default floor calibrated correctly (codes 119 and 7); at this floor three of the five fast_hot samples also stopped in the self-timed latch (comparator timing, below). With the plain StrongARM the fast_hot samples and the PULSE-clock proof run to the end at this floor with codes 119 and 7. At this floor slow_cold sample 4 then stopped as the bias's ready detector switched, and, with that mended, sample 1 in the supply ramp, until RDY carried its wire and the supply came in 50 ns segments (clock path, above); at the default floor both had passed. The other benches keep the default.
- **Maximum step 2 us, with the flat points after a rising edge ended at 80 ns (withdrawn).** The typical proof (5.34 ms record) took 54,069 points against 63,739 with gain and offsets within 0.01% and 2 uV, but the held-output error moved from 0.015 to 0.048%: the whole-period average integrates OUT on the simulator's points, and at 2 us steps through the track window the figure loses its resolution.
- **The comparator bench** sweeps +-5 mV instead of +-10 mV, 42 decisions instead of 82; the 20 samples' sigma at typical is 1.36 mV, so the range covers more than three and a half sigma.

Each bench's cost in the last sign-off run of a clean clone (commit 84f12b9, `bash .ci/run` with an empty HOME, eight runs at a time on eight cores, with nothing else running), taken as the time from a run's deck to the end of its log (for model, logic and flow, from the first to the last file of the run's folder); every run is single-threaded, so this is close to its CPU time:

| Bench | Runs | CPU minutes, all runs | Longest run, minutes |
|---|---|---|---|
| proof | 18 | 178.5 | 10.2 |
| zin | 3 | 17.9 | 6.1 |
| model | 1 | 11.0 | 11.0 |
| comp | 20 | 10.5 | 0.6 |
| polarity | 3 | 10.3 | 3.5 |
| startup | 6 | 4.3 | 0.9 |
| clkgen | 3 | 4.2 | 1.4 |
| vgdc | 15 | 3.8 | 0.4 |
| flow | 1 | 2.5 | 2.5 |
| loop | 3 | 1.9 | 0.7 |
| noise | 3 | 0.7 | 0.2 |
| vgbias, logic | 1 each | under 0.1 | under 0.1 |

The whole run took 2631 s (44 minutes) after the installs, against 65 minutes for the landed design before the clock path changed: the benches took 33 minutes (1981 s) and the three planted faults 10 minutes (620 s) after them, the longest being the model bench's rerun with the Miller fault. The typical proof now takes 41,498 accepted time points, against 76,779 with the RC delay cells and the default charge floor. A second clean-clone run of the same circuit (commit 2a9563f, a fresh folder from mktemp -d) took 2785 s (46 minutes): benches 2098 s, faults 655 s, the proofs 187.0 CPU minutes, so the machine's speed moves the figure by about 5%. The time sits at the 45 minutes that CI must keep, above the 30 aimed for, and stands on the pending list (ci_time); the faults' run after the benches is the next place to save time.

## Crossed corners

`make crossed` runs each block's short bench once at the crossings that the specification's ranges allow (robust/crossed.toml: ss 70 C 1.08 V, ff -10 C 1.32 V, ff 70 C 1.08 V, and the MOS corners against the opposite passive corner), and writes what sign-off printed into robust/benches_crossed.txt; `make robust` runs the proof there and in the sweep below (robust/proof_sweep.txt).

- **Pseudo-resistor charge at ff 70 C 1.08 V.** The vgbias bench drove the clipped output to 0.45 + 0.7 V = 1.15 V whatever the supply, and at 1.08 V it read 0.251 fC against 0.2. Above the supply the pseudo-resistor's drain is forward-biased into its n-well, which no output can do. The bench now stops the high side at the supply: 0.188 fC there (`signoff sim robust/crossed.toml vgbias`), and the sign-off corners, whose supply is above 1.15 V at fast_hot, are unchanged.
- **Noise at ff 70 C.** 134.4 nV/rtHz at 1.08 V and 124.7 with the passives crossed, for the reason in the Noise section. With the larger units and the 96/1.5 um pair, 110.7 and 107.4 (`signoff sim robust/crossed.toml noise --corner ff_hot_low,ff_hot_wcs --samples 0`).
- **Margins at the crossings now** (robust/benches_crossed.txt, `make crossed` on the final circuit; the core extracted from its layout, the other cells from their netlists, as in sign-off). Every short bench meets its rows: noise 110.7 nV/rtHz at worst (ff 70 C 1.08 V), zin 344.5 Mohm at worst (ff_hot_wcs), pm 90.1 deg, cmfb_pm 57.4 deg at ff 70 C 1.08 V (the closest of all, 2.4 deg above its row: the larger loads slow the common-mode node, OTA above), pm with a 10 Mohm source 50.1 deg (ss_cold_bcs), start-up 7.8 us, vgbias 0.188 fC (ff 70 C 1.08 V), the vgdc saturation margin 130.5 mV (ff 70 C 1.08 V), the comparator's offset sigma at most 0.65 mV over 3 samples, DAC polarity 155.0 mV, non-overlap 2.0 ns, track switches open before the chopper turns by 2.0 ns, and the C_FB switches open before PARK falls by 1.9 ns (all three at ff -10 C 1.32 V).

## Proof sweep

`make robust` (robust/sweep.sh) runs the proof at typical on the bench clock with EN rising at eight points of one CLK period (26 to 69.75 us, CLK rising at 30.37 and 80.37 us), with five bridge-offset pairs other than the locked +-40 mV (+33.1 / -25.7, +18.9 / -36.4, +6.2 / -11.8, +39.5 / -4.3 and +-38.2 mV), and with an ordinary PULSE clock of 20 ns edges and plain 5 ns EN edges, at the proof's charge floor and at ngspice's default; it runs the five crossed corners too, and writes what sign-off printed, stops included, into robust/proof_sweep.txt.

- **The second EN on the wrong side of a CLK edge.** In the first sweep the figure script found no whole chop period in the +10 mV window at EN 63.5 us, and, once the second EN kept the first one's place in the CLK period, at EN 26 us. The bench put the second EN 10 us later in the CLK period than the first, and its step times assumed that the logic leaves reset on the first rising edge 8 us after EN; but the bias restarts in under 4.4 us after a short EN low, so where the second EN fell 4 to 8 us before a rising edge the logic left reset one CLK period earlier than the bench's steps assumed, and the steps fell half a phase off the chop grid. The second EN now rises 9.63 us after a rising edge (the locked proof's place) and at least 10 us after the first EN falls, so any ready time under 40 us leaves reset on the next edge; the locked proof's second calibration moved by one CLK period.
- **Results** (robust/proof_sweep.txt, extracted core, on the clock path, wires and supply segments above). Every run finishes. The eight EN timings read gain 31.848 to 31.849, offsets 681.0 to 681.9 uV and codes 119 and 7: EN's place in the CLK period moves nothing. The offset pairs end at the codes of their bridges, 72 / 46, 90 / 12, 110 / 27, 119 / 57, with residues of at most 597 uV; the +-38.2 mV case, which stopped at 4.280 ms before the clock path changed, ends at codes 117 and 9 with 411 uV. The PULSE clock with plain EN edges calibrates to codes 119 and 7 with gain 31.848 and 682 uV at the proof's charge floor, and to the same codes with gain 31.844 and 682 uV at the default floor. The five crossed corners read gain 31.572 (ff 70 C 1.08 V) to 31.840, offsets of at most 665 uV and held-output errors of at most 0.029%.

## Comparator timing

- **Held OUT moved by the comparator's reset.** In the first whole-circuit run the held OUT jumped by 8.7% of its value at every chop edge, so the whole-period average gave a gain of 33.2 while the tracked value gave 31.85. The StrongARM was reset at the chop edge, after the demodulator had stopped tracking, and the charge on its 24 um2 input gates changed with the signal. Keeping it evaluated through the hold half instead let the gate leakage of the evaluated pair droop the held OUT by 0.12% at slow_cold and 4.2% at fast_hot. A self-timed reset followed, which reset the StrongARM a few gate delays after it decided and kept it reset until CK fell.
- **Self-timed latch stopping the run.** With the clock path timed from CLK edges and the proof's charge floor (run time of the proof), three of the five fast_hot mismatch samples stopped with a time step too small, at 0.930, 1.430 and 2.980 ms, each 30 to 32 ns after a mid-phase edge in a trial phase, as CKC fell and cleared the self-timed latch (`signoff sim signoff/altzin.toml proof --corner fast_hot --samples 5`, extracted core). The sample-3 deck, rerun with a build of the kit's PSP model that reports runaway iterates, named the latch's devices (the finished latch and the evaluate gate) at 0.930402 ms, with gate and drain iterates of hundreds of volts.
- **A plain StrongARM.** Since the comparator reads DEMP and DEMN (clock path, above), neither its kick at reset nor its gate current reaches the held OUT, so the self-timed latch went. CMP from the logic rises on the falling CLK edge 75 us into a trial phase and falls on the next falling edge, in the hold half of the following phase; CKC is a buffered copy of it. The comparator decides as CKC rises, holds its decision through the chop edge where the logic takes DEC, and resets 25 us later. The comparator bench reads a decision time of 15.2 to 15.6 ns and no wrong decision over five samples at typical.

## Logic

- **Done state restarting.** A first draft of the sequencer sent every unlisted state, the done state among them, back to idle, which would have restarted the search. It was found by reading the code before simulation; the done state is now handled on its own.

## Logic flow

`flow/run.sh` takes altzin_cal through the stock OpenROAD flow scripts on the ihp-sg13g2 platform, on two threads, then times the routed block at the slow and fast corners and runs the kit's minimal DRC deck on its GDS (`make flow`, or the `flow` bench).

- **Minutes in the router for one violation.** In the first run of the flow, with pins on all four edges, detailed routing took 143 s, 105 s of it in stubborn-tile iterations that cleared a single Metal3 spacing violation between clk and VDD at the right edge. On the side edges each pin must pass between the via stacks where the Metal1 rails meet the ring, one every 7.56 um. The pins now go on the upper and lower edges only (PLACE_PINS_ARGS), and the next run routed clean after three iterations in 23 s.
- **Density rules in the kit's deck.** The minimal deck reports 15 items on the routed block, every one a global or 800 um window density rule (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2). A block of 120 um can't meet them alone, and the chip's fill is what meets them. `scripts/flow_figures.py` counts every other rule of the deck as a violation and prints the density items apart (chip_density_items).
- **Timer crash on the fanout count.** `sta::max_fanout_violation_count` stopped OpenROAD with a segmentation fault in its fanout check when no fanout report had run before it in the session. `flow/timing.tcl` now writes the slew, capacitance and fanout report first.
- **No worst slack by corner.** In the installed OpenROAD, `report_worst_slack` takes no corner, because the timer works in scenes. The timing step writes `report_checks -format slack_only` for each scene and each of max and min instead.

## Real-number model

The figures below come from the `model` bench (`signoff sim signoff/altzin.toml model --corner typical`, or `make model-records` for all three corners), whose transistor runs simulate the extracted core and every other cell from its netlist, unless an entry names a scratch run.

- **Impedance from the settled charge alone.** The first form of the model moved X and OA straight to their settled values at each edge. Its impedance, a phase over the settled C_res, read 713.8 Mohm, against 595.3 Mohm for the transistors as the zin bench reads them (whole-phase means of OA times the chop polarity with 1 ohm and 10 Mohm sources). In a 1.25 ms scratch run of the rig the bridge's own charge over a phase gave 148 fF (676 Mohm) against the model's settled 140 fF, so most of the gap was in the reading: with the 10 Mohm source the loop settles more slowly (design review R5), and the transistors' bridge fell to -9.8 mV at an edge, overshot to +14.2 mV 20 us later and settled by about 60 us, while OA overshot from -0.31 to -0.38 V. The model now carries the bridge node with X and a first-order OTA between events, solved exactly over each interval. It then read 626.8 Mohm, 5.3% above the transistors, with the far run's shape (-9.5 mV after the edge, +14.1 mV at 12 us, OA to -0.377 V).
- **Chopper leakage at X.** At fast_hot the chopper run's second operating point failed (gmin and source stepping, then the transient operating point), with the trouble at a charge meter: the chip's leakage into the meter's teraohm sets it at hundreds of volts. The meters now start from zero at the transient's first point. The run then showed each input drawing a steady 136 pA at +5 mV and 150 pA at -5 mV, which moved the charge read at an edge by 0.15 fC; the leakage is read over quiet spans either side of each edge and taken out. Its change with the input is a DC conductance at each X, 1.42 nS at fast_hot (1.41 Gohm across the inputs) and 0.17 nS at typical, which the model now carries. With it the model reads 599.4 Mohm against the transistors' 595.3 at typical (0.7%), 603.9 against 614.4 at slow_cold (1.7%) and 417.0 against 412.7 at fast_hot (1.0%). At fast_hot that leakage alone costs a bare bridge of 5 Mohm arms 0.35% of gain.
- **Chopper capacitance at X.** The netlist's capacitors at X add up to 3386 fF a side; the chopper run, with VG and OA held, reads 3407 fF from the charge at its edges. The model carries the 20.7 fF of the switches as C_sw. The charge that the switches inject alternates between +0.22 and -0.22 fC from one phase to the next.
- **OTA gain from the virtual ground.** Taken from the gain's shortfall against C_IN/C_FB (31.888 against 32.07) with the wiring and the DAC on VG, the OTA gain comes out near 7,900; the VG swing in the 1 ohm rig run gives 27,800. The rest of the shortfall is about 0.4 fF of feedback that the netlist's C_FB lacks, from the pseudo-resistors and the reset switches. The model takes A from the VG swing and the feedback from the gain.
- **Capacitance at VG.** The step of VG at a chop edge in a scratch rig run puts C_Σ near 5.5 pF, against the 4.41 pF that the netlist's wiring, C_IN, C_FB and the DAC give; the rest is MOS gate capacitance, which the model doesn't count. A stand-alone Python integration of the same two equations (not kept) moved the impedance reading by 0.07% for the missing 1.1 pF with the present loop, and by 9% with a loop four times slower.
- **Loading read too early.** The loading sweep first read OUT ten time constants after each change of EMF. From -10 to +10 mV that leaves 0.009% of the swing, and the 100 kohm point with 100 nF read 0.0198% against the formula's 0.0140%. At twenty time constants it reads 0.0138%.
- **Capacitive transistor run.** A first rig run with 40 pF on 5 Mohm arms, 860 us long, read a gain loss of 13.13% (the model 13.02%), nearly all of it the bridge outputs recovering after the parked chopper had shorted them in reset. With 20 pF and eight time constants before each window, the transistors read 0.015% and the model 0.061%, at the limit of the reading. The bench now runs 40 pF for 2.21 ms, eight phases after the release and after the flip: the transistors read 0.258%, the model's replay of the run 0.335%, the model settled 0.309%, and eq. (1.4.1) of the reference thesis (section 1.4) gives 0.732% for a load that averages the chop charge.
- **A supply-ramp edge.** The rig's phase signal switches once during the supply ramp, at 2.4 us, so the check that the model chops with the transistor rig starts at 100 us.
- **Run time of the model in Icarus.** The first loading sweep, with 1 uF sensors and three events a phase, took 108 s for 600,000 phases; static tasks in place of automatic ones gave 99 s. The loading bench now keeps the demodulator tracking and reads OUT just before each chop edge, one event a phase, with 100 nF sensors, which still average the chop charge from 10 kohm arms up.
- **CPU time.** The comparator bench's deck took 103 s of the model bench; its own sweep of ±5 mV in 0.25 mV steps (bench/model_comp.sp) reads the same 0.1248 mV in under 50 s. The bench took 10.5 CPU minutes at typical in its last single run, 7.6 of them in the three rig runs; in `make model-records`, two corners at a time, the typical run's ngspice decks took 633 s.
- **A circuit fault for the model row.** The model follows a slower loop as long as it stays linear and first-order, so most slips that move its figures leave its impedance near the transistors'. Each slip below was applied to a scratch copy and the model bench run at typical, before the leakage conductance was added: the whole OTA at a quarter of its current (bias mirror m=4 left out), 0.09% (349.3 against 349.6 Mohm); the second stage at a quarter (w=2u with ng=4), 3.1%; the pair's tail at an eighth (w=2u with ng=8), 23.5%, as the OTA gain fell to 700; both Miller capacitors ten times too large (w=420u), 114%, with OA no longer settled within a phase (held gain 22.4). The last, with the widest margin, is the planted fault (tests/faults/ota_miller_width.patch); applied as that patch to a copy of the final model bench it read 113.8% (49.4 against 23.1 Mohm).
