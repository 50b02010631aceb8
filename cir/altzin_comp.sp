.subckt altzin_comp VDD VSS INP INN CK DEC

* CLOCK AND SELF-TIMED RESET
* The StrongARM resets a few gate delays after it has decided, while the
* demodulator still tracks, and stays reset until CK falls. Its input gates then
* carry the same charge through the hold half of the phase, so they neither kick
* nor leak into the held OUT with the sign of the decision.
xck_p ck_bar CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xck_n ck_bar CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* decided = NAND(set_b, reset_b)
xdec_p1 decided set_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdec_p2 decided reset_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdec_n1 decided set_b decided_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdec_n2 decided_x reset_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* finished, set by decided while CK is high and cleared when CK falls
xfinn_p1 finished_n_x decided VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfinn_p2 finished_n finished finished_n_x VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfinn_n1 finished_n decided VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfinn_n2 finished_n finished VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfin_p1 finished_x ck_bar VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfin_p2 finished finished_n finished_x VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfin_n1 finished ck_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfin_n2 finished finished_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* evaluate = NOR(ck_bar, finished), clock_b its inverse
xeval_p1 evaluate_x ck_bar VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xeval_p2 evaluate finished evaluate_x VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xeval_n1 evaluate ck_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xeval_n2 evaluate finished VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclock_p clock_b evaluate VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xclock_n clock_b evaluate VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* STRONGARM
* Evaluates while clock_b is low. All four internal nodes rest at VSS in reset.
xtail tail clock_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a few times the pair current, so the tail drop is small
xinput_p drain_p INP tail VDD sg13_lv_pmos w=24u l=1u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; 24 um2 for 0.64 mV of pair offset, wide for gm/I so the latch offsets are divided down
xinput_n drain_n INN tail VDD sg13_lv_pmos w=24u l=1u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; 24 um2 for 0.64 mV of pair offset, wide for gm/I so the latch offsets are divided down
xlatch_p out_p out_n drain_p VDD sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 6 um2, seen at the input divided by about 3
xlatch_n out_n out_p drain_n VDD sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 6 um2, seen at the input divided by about 3
xregen_p out_p out_n VSS VSS sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 6 um2, seen at the input divided by about 5
xregen_n out_n out_p VSS VSS sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 6 um2, seen at the input divided by about 5

* Reset switches, minimum size to keep their load and charge injection small
xreset_dp drain_p clock_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xreset_dn drain_n clock_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xreset_op out_p clock_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xreset_on out_n clock_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT BUFFERS
* Equal inverters keep the load on out_p and out_n the same whatever the latch holds
xbuffer_pp reset_b out_p VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbuffer_pn reset_b out_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbuffer_np set_b out_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbuffer_nn set_b out_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SR LATCH
* NAND pair, minimum size; set_b low (INP above INN) sets hold
xhold_p1 hold set_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhold_p2 hold hold_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhold_n1 hold set_b hold_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhold_n2 hold_x hold_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xholdb_p1 hold_b reset_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xholdb_p2 hold_b hold VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xholdb_n1 hold_b reset_b holdb_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xholdb_n2 holdb_x hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* DRIVER
xdriver_p DEC hold_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for a balanced output
xdriver_n DEC hold_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum size

* WIRE LOADS
* DEC carries the wire to the logic. With its junctions alone it was the node
* that ran away first in a failing Newton step, and with an ordinary PULSE
* clock that step flipped the SR latch at a chop edge (design notes).
xwire_dec DEC VSS cparasitic c=5f
xwire_clock_b clock_b VSS cparasitic c=2f
xwire_tail tail VSS cparasitic c=2f
xwire_drain_p drain_p VSS cparasitic c=2f
xwire_drain_n drain_n VSS cparasitic c=2f
xwire_out_p out_p VSS cparasitic c=2f
xwire_out_n out_n VSS cparasitic c=2f
xwire_reset_b reset_b VSS cparasitic c=2f
xwire_set_b set_b VSS cparasitic c=2f
xwire_hold hold VSS cparasitic c=2f
xwire_hold_b hold_b VSS cparasitic c=2f
* Stack nodes get a wire load too; left with their junction charge alone they
* made the time step collapse when the latch was reset.
xwire_hold_x hold_x VSS cparasitic c=1f
xwire_holdb_x holdb_x VSS cparasitic c=1f
xwire_decided_x decided_x VSS cparasitic c=1f
xwire_finished_n_x finished_n_x VSS cparasitic c=1f
xwire_finished_x finished_x VSS cparasitic c=1f
xwire_evaluate_x evaluate_x VSS cparasitic c=1f
* The self-timed latch nodes carry their wiring too.
xwire_ck_bar ck_bar VSS cparasitic c=1f
xwire_decided decided VSS cparasitic c=1f
xwire_finished finished VSS cparasitic c=1f
xwire_finished_n finished_n VSS cparasitic c=1f
xwire_evaluate evaluate VSS cparasitic c=1f
.ends
