# Design notes

Each entry is a failure met while building the first transistor design, with its cause and the fix. Figures are from single-corner schematic runs unless stated.

## OTA

- **DC gain of 63 dB.** The first two-stage OTA had simple NMOS loads and a short second stage, and the closed-loop gain came out 2.6% low. NMOS on this kit has an Early voltage of only 1.5 to 3 V at 0.45 V drain voltage (PMOS has 10 to 57 V). We cascoded the first-stage loads and lengthened the second-stage NMOS to 8 um: 83 dB at typical, 87 dB at slow_cold and 74 dB at fast_hot, from an open-loop AC run of the OTA.
- **Second stable state.** With VG tied to OA (during reset, or at a DC operating point) the solver found both outputs at VDD: the pair is cut off, D1 falls to ground and the second stage stays off. Two fixed 0.12 uA sources into D1 now turn the second stage on from that state.
- **Common-mode loop at 3 degrees.** The CMFB senses the outputs directly, so its loop gain crosses near the second-stage pole (630 kHz). Long-channel (8 um) CMFB pairs cut its gain and a 208 kohm rppd in series with each Miller capacitor turns the right-half-plane zero into a left-half-plane one: 62 to 79 degrees over the corners, 79 to 88 degrees for the differential loop.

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

## Virtual ground

- **Reset switch leaking with a clipped output.** A single NMOS across C_FB moved 3.9 fC in 300 us at fast_hot once OA sat near 0.1 V, because its gate-source voltage is then only -0.1 V. Two NMOS in series still moved 1.2 fC. A T-switch, whose middle node a weak PMOS pulls to VDD when off, brought the charge to 0.04 fC.
- **Operating point stalled by the pseudo-resistors.** Four off PMOS in series leave two internal nodes tied only to drains of off devices, and ngspice failed to find an operating point (gmin and source stepping, then transient stepping) in the loop bench. Two devices back to back with 80 um channels leak as little (0.14 fC in the R10 run at fast_hot) and converge.
- **Gate leakage of the input pair.** The thin-oxide pair leaks 1 to 2.5 pA from each gate at typical and up to 5 pA at fast_hot (operating-point runs of one pair device). A pseudo-resistor that stays shut at 0.7 V carries well under a picoampere with a small voltage across it, so VG has no well-defined DC level over seconds. Within a calibration VG moves by less than 1 mV a millisecond. The fix (a DC servo, or a re-centring reset) is not built; the row `vg_hold` stays on the pending list, and the AC benches hold VG at OA, the state that reset leaves, with a 1 GH inductor.

## Noise

- **Flicker of the first-stage loads.** With 5 um2 NMOS loads the unchopped noise at 5 kHz was 196 nV/rtHz. Loads of 19 um2 brought it to 174 nV/rtHz. The pair's own flicker still puts the corner near 12 kHz, above the chop frequency, so the thermal floor that the noise row asks for (92 nV/rtHz, fitted under the flicker slope) is well below the total at 5 kHz. A larger pair costs gate leakage and noise gain; it is left for the next pass.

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

## Whole-circuit time-step failures

The landed proof still stopped with "time step too small" in six of the fifteen mismatch samples, in the +-38.2 mV run at typical (255 us) and at the crossed corners ff 1.32 V -10 C (555 us), ff 1.08 V 70 C (1.855 ms) and ss 1.08 V 70 C (5.13 ms). We bisected it on scratch decks made from the sign-off run deck, which are not kept. They are listed here by what was swapped, and every stand-in was for diagnosis only.

- **A quick case.** The ff 1.32 V -10 C proof stops within a minute of CPU, at 255 or 555 us. One failing run says little, because any change to the circuit or the options moves the step sequence and with it the failure. We therefore ran each variant with 6 to 12 perturbed clocks (edge times and the CLK phase shifted by a few ns), up to 870 us, and counted the runs that stopped. The unchanged circuit with the logic replaced by sources stopped in 7 of 12.
- **The logic is not needed.** With the d_cosim logic and its bridges replaced by sources that play the same sequence, 7 of 12 runs still stopped. With the logic the same failures occur, so the cause is analog.
- **The comparator is needed.** Without altzin_comp (CKC loaded by 10 fF) all 8 runs finished. With its inputs tied to one ideal level, it still stopped.
- **Not the resistors, supply decoupling or solver.** Ideal resistors in place of every rppd (5 of 8 stopped), 21.6 pF of MIM across VDD (7 of 8), the default sparse solver (5 of 8, at exactly the same time points as with KLU), itl4 of 4 or 100, maxord 2, rshunt 1e14 and a 10 fF load on DEC all left the failures in place.
- **The comparator's back end on the supply.** With the comparator's PMOS bulks on a separate ideal n-well supply, 6 of 6 finished. Bisecting over the devices left the DEC driver: with its bulk alone moved, 11 of 12 finished.
- **What fails.** A copy of the kit's PSP103 Verilog-A, compiled with a check that prints any device whose current or charge is NaN or above 1 kA, named the culprit in every failing run. The first device to report is the comparator's DEC driver, with its drain at +1349 V and its gate (hold_b) at -117 V in one Newton iterate. Every failing step is the third or fourth after a CLK edge breakpoint (1.8, 3.5, then about 7 ns), or 70 to 110 ns after a rising edge, where the delayed clock resets the comparator. In such a step the whole chain switches at once: clock buffers, the comparator's clock, the StrongARM, its self-timed reset, the SR latch and DEC. Newton on that chain of gain stages, with no voltage limiting in the kit's compiled PSP, throws the latch nodes to hundreds of volts and then to NaN. ngspice's OSDI load evaluates its devices at the last iterate (CKTrhsOld), so every retry at a shorter step starts from the NaN and fails too, down to 6e-19 s. The unmodified Verilog-A compiled here fails in the same runs, so the kit's compiled model is not at fault.

The fix keeps every step short while gates switch, without touching the circuit's waveforms:

- The bench clock is a PWL whose 20 ns edges are cut into ten collinear segments, followed by flat points every 5 ns for 250 ns after a rising edge and every 4 ns for 60 ns after a falling edge (`scripts/bench_clock.py`, which writes `bench/clock.inc`). Each point is a breakpoint after which ngspice restarts with a short step. The waveform is the same trapezoid. EN's 5 ns edges are written in 1 ns segments for the same reason.
- Attempts, each on the 12 perturbed stand-in runs unless stated: edges in 2 segments, 3 of 12 stopped (one at the EN edge); in 4 segments, 1 of 12; in 10 segments, none, but the whole proof then still stopped 110 ns after a rising edge at typical +-38.2 mV (5.38 ms) and at ss 1.08 V 70 C (3.78 ms). With the flat points after each edge added, all 12 stand-in runs and the whole proofs at those two cases and at ff 1.32 V -10 C finished.
- The logic's XSPICE devices make ngspice cut the truncation tolerance to 1. The proof sets `xtrtol=7`, which restores the default.

The circuit was not changed for this. The regenerative chain of the comparator is what the design needs; the fault is a step across it that the simulator can't recover from.

## Comparator timing

- **Held OUT moved by the comparator's reset.** In the first whole-circuit run the held OUT jumped by 8.7% of its value at every chop edge, so the whole-period average gave a gain of 33.2 while the tracked value gave 31.85. The StrongARM was reset at the chop edge, after the demodulator had stopped tracking, and the charge on its 24 um2 input gates changed with the signal. A first fix kept the comparator evaluated through the hold half and reset it 50 us into the next phase; the held OUT then drooped with the gate leakage of the evaluated input pair, whose drains sit at opposite rails, by 0.12% at slow_cold and 4.2% at fast_hot. The comparator now resets itself a few gate delays after it decides, while OUT still tracks, and stays reset until CK falls; the comparator clock is NAND(TRK, CLK delayed by about 70 ns on its rising edge), which can't glitch at a chop edge.

## Logic

- **Done state restarting.** A first draft of the sequencer sent every unlisted state, the done state among them, back to idle, which would have restarted the search. It was found by reading the code before simulation; the done state is now handled on its own.
