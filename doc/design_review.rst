Design review
=============

The plan was reviewed before design work, and the findings below were designed
in from the start. Rows R1 to R10 come from that review. Rows S1 to S3 come from
a second reading of the plan, and rows D1 to D4 are faults that simulation of the
first transistor design turned up; they changed the plan and are reviewed in the
same way. Rows B1 to B6 come from the review of the first transistor design,
and rows C1 to C7 from the review of the drawn core.
Severity is blocking (the chip fails its function), serious (a limit fails) or
minor. Figures name the run that made them; "schematic" means every cell from
its SPICE netlist, "extracted" means the core from its drawn layout and the
other cells from their netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - Reset released while the chopper and DAC run stores one phase's input on
       VG, so one chop parity is blind to the bridge and the search ends 10 to
       40 mV off.
     - blocking
     - Neutral reset: all four chopper switches on (XP and XN at the bridge
       midpoint), every DAC unit parked at vcall, C_FB shorted. RST falls at a
       mid-phase edge; PARK, which releases the chopper and the DAC, falls only
       after the driven RST has fallen and two slow gate stages have passed.
     - ``proof``: ``settle_diff_mv`` and the final codes; ``clkgen``:
       ``park_delay_ns`` (project row)
   * - R2
     - A plain demodulator at a Miller output loses about 13% of gain to the
       re-settling at every chop edge.
     - blocking
     - Track-and-hold demodulator, tracking in the second half of each phase;
       comparator at 75 us.
     - ``proof``: ``held_error_pct`` (project row); ``loop`` with the
       demodulator tracking and holding. With the clock path of C4 below the
       step of OUT as the demodulator goes to hold no longer follows the
       chopper, and the row has its margin at every corner
   * - R3
     - A DAC that adds while DEC = 1 keeps the bit runs the search to code 127
       or 0.
     - blocking
     - The DAC subtracts: on VGP a bit-1 unit sits at vcall while XP carries INP.
     - ``polarity`` (project row): code 0 and code 127 give outputs of opposite,
       correct signs; ``dac``: charge at codes 0, 64 and 127
   * - R4
     - The bench bridge's own 91 nV/rtHz is counted as amplifier noise.
     - serious
     - Noise bench with noiseless bridge arms and the same source impedance; the
       bridge's share printed apart.
     - ``noise``: ``vn_nv`` and ``vn_bridge_nv``
   * - R5
     - With a 10 Mohm source the PFL lowers the feedback factor near crossover.
     - serious
     - The margin with 10 Mohm is printed beside the locked row, which is
       judged with the bench bridge.
     - ``loop``: ``pm_10meg_deg``
   * - R6
     - X wired beside the same-side OA in the drawn core adds (G + 1) C_s to
       C_res.
     - serious
     - Layout rule for the drawn core (no same-side X-OA adjacency, mirrored
       couplings), drawn in ``layout/altzin_core.py``.
     - ``caps`` on the extracted core (``signoff run signoff/altzin_core.toml``):
       C_X 105.8 fF and the excess C_res 54.8 fF (project row
       ``cres_excess``); ``zin`` on the extracted core
   * - R7
     - The truncating search leaves up to 1 LSB, and a small StrongARM adds
       2.6 mV.
     - minor
     - Comparator offset sigma at most 3 mV (12 um2 input pair).
     - ``comp``: ``offset_mv`` over samples (project row)
   * - R8
     - The offset before calibration read from a clipped OUT is wrong.
     - minor
     - Printed as the final code's nulled offset plus the measured residue.
     - ``proof``: ``offset_before_pos_mv``, ``offset_before_neg_mv``
   * - R9
     - The gain stretch (0.5%) is spent by finite gain, coupling, droop, loading
       and the MIM ratio.
     - minor
     - Stated as a floor; the stretch row is printed.
     - ``proof``: ``gain`` against ``gain_stretch``
   * - R10
     - A clipped output leaves 0.35 to 0.7 V across the pseudo-resistors, which
       leak charge onto C_FB during the search.
     - serious
     - Pseudo-resistors and reset switches that stay shut with 0.7 V across:
       two 80 um PMOS back to back, and a T-switch whose middle node is held at
       VDD when off. While OA clips, VG also leaves its virtual ground by a few
       millivolts and the pair's and sinks' gate currents move charge onto
       C_FB; fast_hot sample 2 lost 1.58 mV that way (design notes). The
       fallback named here is built: after the bit-5 decision the logic resets
       for one phase with the chopper and DAC parked, then settles two phases
       and goes on with bit 4.
     - ``vgbias``: ``charge_fc`` at fast_hot (project row); ``proof`` at
       fast_hot with five samples: worst offset 874 uV, sample 2 at 868 uV
       (``signoff sim``, extracted)
   * - S1
     - An impedance read from the demodulated OUT misses the charge drawn while
       X settles in the first half of each phase, so 60 Mohm reads as 1.3 Gohm.
     - serious
     - The zin bench multiplies OA by the chop polarity and averages over whole
       phases, settling included. It prints the OUT-based figure beside it,
       which reads 24 times too high at typical and negative at slow_cold.
     - ``zin``: ``zin_mohm`` and ``zin_held_mohm``
   * - S2
     - Shorting XP to XN through one switch against the connected bridge stores
       20/560 of the bridge offset on VG, and a +38.2 mV bridge then ends at
       code 115.
     - serious
     - Designed in with R1: all four chopper switches on during reset, C_FB
       switches released first.
     - ``proof`` at +-40 mV without mismatch (sign-off run of a clean clone,
       extracted): codes 119 / 7 at typical, 120 / 6 at
       slow_cold, 119 / 7 at fast_hot; ``make robust`` at +-38.2 mV, typical:
       codes 117 / 9, 411 uV (robust/proof_sweep.txt); ``clkgen``: ``park_delay_ns``
   * - S3
     - With EN tied high at power-up the logic is never reset and can wake in
       the done state.
     - serious
     - EN low is an asynchronous reset of altzin_cal, released through a two-flop
       synchroniser; the logic's enable is EN AND RDY, where RDY from the bias
       stays low until the reference runs, so a supply ramp with EN high also
       starts a calibration.
     - ``logic`` (``logic_reset`` row): Icarus from unknown flops with EN low
       from time zero, and EN falling mid-search; ``startup`` for RDY after
       the ramp
   * - D1
     - NMOS on this kit has an Early voltage of only 1.5 to 3 V at low drain
       voltage, so the two-stage OTA reached 63 dB and a gain error of 3%.
     - serious
     - Cascoded first-stage loads and a long second stage: 74 to 87 dB.
     - ``proof``: ``gain``
   * - D2
     - With VG tied to OA (reset, or a DC operating point) the OTA has a second
       stable state with both outputs at VDD and the pair cut off.
     - blocking
     - Small fixed currents into D1 turn the second stage on from that state.
     - ``loop`` and ``noise`` operating points; ``proof`` enable
   * - D3
     - The common-mode loop, with a feedback factor of one, crossed at 630 kHz
       with 3 degrees of margin.
     - blocking
     - Long-channel CMFB pairs and a nulling resistor in series with each
       Miller capacitor: 62 to 79 degrees.
     - ``loop``: ``cmfb_pm_deg``
   * - D4
     - The thin-oxide input pair leaks from each gate, more than the
       pseudo-resistors carry with a small voltage across, so VG rises until
       the leakage finds a way out, far enough to take the tail out of
       saturation at ss 1.08 V.
     - serious
     - Two NMOS gate-tunnelling sinks from VG to VSS take the current and hold
       VG near OA (design review B4 below).
     - ``vgdc``: ``sat_margin_mv`` (project row ``vgdc_saturation``)
   * - B1
     - The whole-circuit transient stopped with a time step too small at
       random edges, so the mismatch rows could not be judged.
     - blocking
     - Bisection with stand-ins (design notes) found Newton's method failing
       across the comparator's regenerative chain in a step that spans it. The
       circuit changes at the comparator: it is clocked only while the search
       runs. The bench clock carries breakpoints through each switching window
       and two flat points before each edge, so that no edge starts right
       after a long quiet step (the cause of the last two stops, found by
       adding breakpoints before one failing edge), and the truncation
       tolerance stays at 1, which also stopped a latch from changing state in
       one step.
     - ``proof`` at the three corners with five samples each, 18 of 18 runs
       finished (sign-off run of a clean clone, extracted); ``make robust``
       (robust/proof_sweep.txt), with the stops that the slow ramps of the
       clock path caused taken up in C1
   * - B2
     - The noise row printed a white floor fitted under a flicker slope, while
       the density at 5 kHz, where chopping returns it, was 167 to 186
       nV/rtHz.
     - serious
     - vn_nv is the .noise density at 5 kHz, flicker included, and the fitted
       floor is printed apart. A 2 uA tail and larger loads first; with the
       larger capacitor units of C2 and a wide, short pair the row is met at
       every corner.
     - ``noise`` (extracted): 92.3 / 85.1 / 110.9 nV/rtHz (typical / slow_cold /
       fast_hot), fitted white floor 69.7 / 65.1 / 74.8
   * - B3
     - The track-and-hold folds OA's wideband noise into the band, which no
       transient bench can see.
     - serious
     - ``vn_sampled_nv`` estimates it from OA's .noise spectrum and the track
       path (``scripts/sampled_noise.py``, with known-answer tests). It is
       printed, not gated. It misses 120 nV/rtHz: OUT must settle to 0.01% in
       the 50 us track window, which keeps the track path near 30 kHz. The
       integrate-and-hold that would cut it is not built; listed on the pending
       list as ``sampled_noise``.
     - ``noise`` (extracted): 279.9 / 252.4 / 314.5 nV/rtHz
   * - B4
     - The noise and loop benches held VG at OA, which is not the operating
       point that the circuit keeps.
     - serious
     - The ``vgdc`` bench searches the operating point with reset released and
       checks that it converged; a project row holds the pair and tail in
       saturation there, at every corner with five samples. The noise and loop
       benches search the same level and print it.
     - ``vgdc`` (``signoff sim``, extracted): VG - OA of -72 / +67 / -132 mV,
       saturation margin 320 / 105 / 198 mV, and at least 89.5 mV over five
       samples a corner
   * - B5
     - With no capacitance at the bridge outputs, the proof's gain shows almost
       none of the loading that Z_in predicts.
     - serious
     - The real-number model sweeps the gain against bridge arms of 1 kohm to
       5 Mohm, bare and with 100 nF at each output, beside the loaded-bridge
       formula, and one transistor run of a capacitive bridge (40 pF on
       5 Mohm arms) checks it.
     - ``model`` (``make model-records``, model/records/; doc/model.md):
       at 5 Mohm arms the model loses 0.04 / 0.004 / 0.35% bare and 0.85 /
       0.83 / 1.21% with 100 nF, as eq. (1.4.1) of the reference thesis gives
       for a load that averages the chop charge; the transistor run with
       40 pF reads 0.34 / 0.29 / 0.71% and the model's replay of it 0.41 /
       0.34 / 0.78%
   * - B6
     - The proof ran about 20 minutes a run, and the locked rows run it 18
       times.
     - serious
     - The comparator stands still outside the search, and the bench clock's
       breakpoints were thinned to the sparsest grid that passed the stand-in
       runs. Looser tolerances were tried and withdrawn: chgtol 1e-13 cut the
       points by 28% but six of the first 13 proofs stopped, and reltol 1e-3
       cut them by a third but fast_hot stopped (design notes). With the
       power-up and EN stops mended in the bench, chgtol 1e-13 halved the CPU
       time, but proofs stopped where a delay cell's slow ramp releases the
       chopper's next phase or the comparator's reset: five of 11, and with
       the comparator clock timed by the logic two before any had finished.
       The re-centring reset of R10 adds 0.6 ms to each proof. With the clock
       path of C1 the stops on slow ramps went, and the proof keeps chgtol
       1e-13 and a record with the +-10 mV steps after the second calibration
       only (4.84 ms), which the held output's new margin allows. Each bench's
       CPU time is in the design notes.
     - Sign-off run of a clean clone (commit 84f12b9): 44 minutes after the
       installs, 178 of its 246 CPU minutes of benches in the 18 proofs (CPU
       table in the design notes); a second run took 46 minutes, so the time
       sits at the 45 that CI must keep (pending list, ``ci_time``)
   * - C1
     - Proofs that differ from the locked one (an ordinary PULSE clock with
       plain EN edges, another bridge-offset pair, another EN-to-CLK timing)
       stopped with a time step too small 70 to 80 ns after a rising CLK edge
       in a search, where the comparator's RC-delayed clock reset it.
     - blocking
     - No RC cell or current-starved gate sets a delay in the clock path. The
       comparator's clock is CMP from one falling-edge flop of altzin_cal,
       buffered; the comparator is a plain StrongARM, since its self-timed
       latch stopped three fast_hot samples. The non-overlap comes from AOI21
       gates and gate delays. The bench clock keeps its breakpoint grid. Two
       stops found on the way were mended at the devices that a build of the
       PSP model reporting runaway iterates named: the clock generator's gates
       in the supply ramp (the bench supply now ramps in 50 ns segments) and
       the RDY driver as the bias's run detector switches (RDY and its NAND
       carry their wire loads). Design notes, clock path and comparator
       timing.
     - ``make robust`` (robust/proof_sweep.txt): the five crossed corners, EN
       at eight points of a CLK period, five bridge-offset pairs with
       +-38.2 mV, and a PULSE clock with plain 5 ns EN edges at the proof's
       charge floor and at ngspice's default. All 20 runs finish
       (extracted): the EN timings read gain 31.848 to 31.849 and offsets 681
       to 682 uV, +-38.2 mV ends at codes 117 / 9 with 411 uV, and both PULSE
       runs at codes 119 / 7. The 18 locked proofs run to the end (sign-off
       run of a clean clone, extracted). The README says which clock sources
       simulate through
   * - C2
     - The noise row missed at fast_hot (134.9 nV/rtHz), where the gate
       current's shot noise falls only as 1/C_IN.
     - serious
     - C_IN and C_FB units of 9.05 um (124.3 fF, C_IN 32 units), C_PFL units
       of 9.11 um, the DAC unit scaled to 2.46 um (9.47 fF) so the range stays
       +-45 mV; the input pair 96/1.5 um a side in twelve fingers and loads of
       12/24 um. The layout's units changed with them; the array stays
       common-centroid.
     - ``noise`` (extracted): 92.3 / 85.1 / 110.9 nV/rtHz (typical /
       slow_cold / fast_hot), 7.6% margin at fast_hot, and at most 110.7 at
       the crossings (``make crossed``); ``zin``, ``loop``, ``vgdc``,
       ``polarity``, ``dac`` and ``caps`` run again (README)
   * - C3
     - CI took 65 minutes against 45, and the CI time was on no list.
     - serious
     - The clock path of C1 and the proof's charge floor of 1e-13 (the
       figures it moves are in the design notes) cut the typical proof's
       accepted time points from 76,779 to 41,498; the proof records 4.84 ms. The CI time stands
       on the pending list while it is above 45 minutes.
     - CI time printed by .ci/run on clean clones: 2631 s (44 minutes, 84f12b9)
       and 2785 s (46 minutes, 2a9563f, the same circuit); on the pending list
       as ``ci_time``; CPU table in the design notes
   * - C4
     - The held-output error read 0.080 to 0.104% at slow_cold from run to
       run, because TRK and the chopper phase fell within the same nanosecond
       at a chop edge.
     - serious
     - TRK falls and the track switches open before any chopper or polarity
       switch turns: the non-overlap pair takes a new chopper level only after
       the driven TRK has fallen. TRK and TRKB pass equal stages. The
       comparator reads the demodulator's nodes ahead of the track switches,
       so its gate current no longer droops the held OUT. Shorted dummies,
       which would make the track switches' charge independent of the signal,
       were tried and not kept: they left -0.11 mV at slow_cold, and at
       fast_hot their gate current drooped the held OUT by 0.11 mV over the
       hold, more than the 0.05 mV step they removed there (design notes).
     - ``clkgen``: ``track_lead_ns`` (project row ``track_before_chop``);
       2.7 / 3.5 / 2.4 ns (schematic); ``proof``: ``held_error_pct``
       0.021 / 0.039 / 0.037% (sign-off run of a clean clone, extracted)
   * - C5
     - At ss with best-case passives the held reading of Z_in is negative, so
       the PFL returns a little more charge than C_IN draws there.
     - minor
     - None needed for the rows; the README states where the PFL
       over-compensates and quotes the loop's margin with a 10 Mohm source.
     - ``make crossed`` (robust/benches_crossed.txt): at ss_cold_bcs
       ``zin_held_mohm`` reads -10.5 Gohm while ``zin_mohm`` reads
       593.8 Mohm, and ``pm_10meg_deg`` is 50.1 deg
   * - C6
     - After reset release the sinks and the pair's gate current set VG at DC
       with several hundred times the pseudo-resistors' conductance, so OA's
       unchopped differential walks to many times the OTA's offset and the
       held OUT steps from phase to phase by up to hundreds of millivolts after
       20 ms at fast_hot.
     - blocking
     - Not built yet. The fix planned is a DC servo of low bandwidth in
       altzin_vgbias that senses OA's unchopped part at the phase ends and
       steers the sinks. It
       stays on the pending list (``servo``), with the held-step row that will
       judge it.
     - None yet; the proof's 4.84 ms record ends before the walk shows, and
       its mismatch samples read held-output errors up to 0.29% at
       fast_hot, which the project row judges without mismatch only
   * - C7
     - With C_PFL = C_FB + C_X/(G - 1), C_res is C_IN/G, so Z_in can't exceed
       1/(2 f_chop C_IN/G), about 800 Mohm with 124 fF units, and the 1 Gohm
       stretch row is out of reach by construction.
     - minor
     - The design notes state the floor and what the stretch would need
       (C_PFL toward (C_IN + C_X)/(G - 1) with a trim for the corners, since
       over-compensation turns Z_in negative, C5). The locked row is
       unchanged.
     - ``zin`` at the three corners and ``make crossed``: 519.4 / 535.2 / 378.9
       Mohm, and 344.5 Mohm at worst over the crossings (ff_hot_wcs)
