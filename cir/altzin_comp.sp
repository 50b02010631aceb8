.subckt altzin_comp VDD VSS INP INN CK DEC

* CLOCK
* The StrongARM evaluates while CK is high and resets while it is low. It reads
* the demodulator's tracked node, so neither its kick at reset nor its gate
* current reaches the held OUT.
xclock_p clock_b CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xclock_n clock_b CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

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
.ends
