Design review
=============

The plan was reviewed before design work, and the findings below were designed
in from the start. Rows R1 to R10 come from that review. Rows S1 to S3 come from
a second reading of the plan, and rows D1 to D4 are faults that simulation of the
first transistor design turned up; they changed the plan and are reviewed in the
same way. Rows B1 to B6 come from the review of the first transistor design.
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
       C_X 93.7 / 92.1 fF and the excess C_res 49.8 fF (project row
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
     - ``proof`` at +-40 mV without mismatch (``signoff sim``, extracted):
       codes 119 / 7 at typical, 120 / 6 at slow_cold, 120 / 7 at fast_hot;
       ``make robust`` at +-38.2 mV, typical: codes 117 / 9, 456 uV;
       ``clkgen``: ``park_delay_ns``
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
       finished (``signoff sim`` and the sign-off run of a clean clone,
       extracted); ``make robust``: the five crossed corners finish, the
       +-38.2 mV case stops at 4.280 ms as the comparator's delayed clock
       resets it (results in robust/; pending list, ``proof_38mv``). A
       comparator clock timed by the logic let that case finish, but moved the
       slow_cold held-output error past 0.1%, and was not kept (design notes)
   * - B2
     - The noise row printed a white floor fitted under a flicker slope, while
       the density at 5 kHz, where chopping returns it, was 167 to 186
       nV/rtHz.
     - serious
     - vn_nv is the .noise density at 5 kHz, flicker included, and the fitted
       floor is printed apart. Pair at 180 um2 a side, 2 uA tail, larger
       loads. Met at typical and slow_cold; at fast_hot the gate current's shot
       noise, and its return path, hold it at 134.9 (design notes), so the row
       stays on the pending list.
     - ``noise`` (``signoff sim``, extracted): 107.1 / 95.7 / 134.9 nV/rtHz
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
     - ``noise`` (``signoff sim``, extracted): 279.8 / 248.2 / 328.4 nV/rtHz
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
     - Not built: the model's sweep at two sensor capacitances comes with the
       real-number model.
     - Listed on the pending list as ``model_zin`` and ``loading_sweep``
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
       A record with the +-10 mV steps after one calibration only, 0.6 ms
       shorter, was withdrawn because it would have dropped the worse
       held-output measurement. The re-centring reset of R10 adds 0.6 ms to
       each proof. Each bench's CPU time is in the design notes.
     - Sign-off run of a clean clone: 65 minutes (55 to 65 over three runs of
       the same circuit), 388 of its 475 CPU minutes in the 18 proofs (CPU
       table in the design notes); still above the 45 minutes aimed for
