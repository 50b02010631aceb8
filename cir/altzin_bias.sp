.subckt altzin_bias VDD VSS EN IB_OTA IB_CMFB VCM RDY

* BETA MULTIPLIER
xmirror_diode pg pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=2 ; two 1u/4u units, so every copy below is an exact unit ratio
xmirror_copy ng pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=2 ; matches the diode, PMOS output resistance is high at L=4u
xunit unit_mid ng VSS VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak inversion at 125 nA, so the current is VT ln(8)/R
xunit_top ng ng unit_mid VSS sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; W/L 16 times the bottom, holds it near 0.1 V Vds
xwide wide_mid ng vr VSS sg13_lv_nmos w=32u l=8u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; 8 units against the unit device
xwide_top pg ng wide_mid VSS sg13_lv_nmos w=128u l=2u ng=1 as=43.52p ad=43.52p ps=256.7u pd=256.7u ; self-cascode, long-channel NMOS alone moves 30% over the supply range

* Core resistor, 900 kOhm
xrcore1 vr rcore1 VSS rppd w=0.5u l=350u b=0
xrcore2 rcore1 rcore2 VSS rppd w=0.5u l=350u b=0
xrcore3 rcore2 rcore3 VSS rppd w=0.5u l=350u b=0
xrcore4 rcore3 rcore4 VSS rppd w=0.5u l=350u b=0
xrcore5 rcore4 rfoot VSS rppd w=0.5u l=350u b=0
xfoot rfoot EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; short channel, blocks the 50 nA leakage of the wide devices at fast_hot while disabled

* OUTPUT MIRROR
xout_copy out_gate pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit, 62 nA
xout_cascode out_gate VCM out_mid VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same density as the output cascodes
xout_diode out_mid out_gate VSS VSS sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; strong inversion, where the long NMOS keeps its output resistance
xota_cascode IB_OTA VCM ota_mid VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4 ; holds the mirror Vds at VCM minus VGS whatever the pin does
xota_mirror ota_mid out_gate VSS VSS sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4 ; 4 units, 250 nA
xcmfb_cascode IB_CMFB VCM cmfb_mid VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4 ; as the OTA output
xcmfb_mirror cmfb_mid out_gate VSS VSS sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4 ; 4 units, 250 nA

* COMMON-MODE REFERENCE
xvcm_copy VCM pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit, PTAT 62 nA
xvcm_diode VCM VCM VSS VSS sg13_lv_nmos w=0.36u l=80u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u ; 0.45 V, rising overdrive cancels the falling threshold

* RUN DETECTOR
xdetect_degen detect_gate pg detect_src VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=2 ; with its resistor trips at about half the final current
xdetect_diode detect_gate detect_gate VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1:1 mirror, both near 30 nA
xdetect_sink run detect_gate VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1:1 mirror, both near 30 nA
xdetect_copy run pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the core current against the degenerated copy
xdetect_clear run enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Detector resistor, 1.64 MOhm
* Its body sits in an n-well at VDD, next to its own potential. With the body at
* VSS the resistor model's internal nodes stood 1.2 V off their control node, and
* the whole-circuit transient stalled at switching edges (time step too small).
xrdetect1 VDD rdetect1 VDD rppd w=0.5u l=400u b=0
xrdetect2 rdetect1 rdetect2 VDD rppd w=0.5u l=400u b=0
xrdetect3 rdetect2 rdetect3 VDD rppd w=0.5u l=400u b=0
xrdetect4 rdetect3 rdetect4 VDD rppd w=0.5u l=400u b=0
xrdetect5 rdetect4 rdetect5 VDD rppd w=0.5u l=400u b=0
xrdetect6 rdetect5 rdetect6 VDD rppd w=0.5u l=400u b=0
xrdetect7 rdetect6 rdetect7 VDD rppd w=0.5u l=400u b=0
xrdetect8 rdetect7 detect_src VDD rppd w=0.5u l=400u b=0

* START-UP
* The push goes into the NMOS diode, not the PMOS gates, so the detector sees the
* current of the resistor branch alone and trips on the real core current.
xstart ng start_b VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrow and long, pushes 0.4 to 0.7 uA

* ENABLE
* Minimum-length logic, which leaks less than long channels
xoff_pg pg EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoff_ng ng enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoff_out out_gate enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xenb_p enb EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xenb_n enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Start request, NOR of run and enb
xstart_p1 start_x enb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstart_p2 start run start_x VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstart_n1 start run VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstart_n2 start enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstartb_p start_b start VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstartb_n start_b start VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Ready, AND of run and EN
xready_p1 ready_b run VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xready_p2 ready_b EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xready_n1 ready_b run ready_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xready_n2 ready_x EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xready_p RDY ready_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for a balanced output
xready_n RDY ready_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WIRE LOADS
xwire_pg pg VSS cparasitic c=5f
xwire_ng ng VSS cparasitic c=5f
xwire_out out_gate VSS cparasitic c=5f
xwire_vcm VCM VSS cparasitic c=5f
xwire_rdy RDY VSS cparasitic c=10f  $ RDY runs to the clock generator; without it the node had only the gates it drives
xwire_readyb ready_b VSS cparasitic c=2f  $ the NAND's output, which run's slow ramp switches
.ends
