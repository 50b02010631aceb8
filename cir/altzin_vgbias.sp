.subckt altzin_vgbias VDD VSS VGP VGN OAP OAN RST RSTB

* PSEUDO-RESISTORS
* Two off PMOS back to back, each gate on its outer terminal. The current
* saturates at one device's leakage, so 0.7 V across (a clipped output) moves
* under 0.5 pA at fast_hot. Minimum width and 80 um channels for the least
* leakage; a longer stack of shorter devices leaks no less and leaves floating
* nodes that stall the operating point.
xprp1 PRP VGP VGP VDD sg13_lv_pmos w=0.15u l=80u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ long and narrow, sub-pA
xprp2 PRP OAP OAP VDD sg13_lv_pmos w=0.15u l=80u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ as xprp1
xprn1 PRN VGN VGN VDD sg13_lv_pmos w=0.15u l=80u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ mirror of the VGP stack
xprn2 PRN OAN OAN VDD sg13_lv_pmos w=0.15u l=80u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* RESET SWITCHES
* A T-switch. Off, the middle node is pulled to VDD, so the VG-side device sees
* VGS near -0.45 V whatever the output does. A plain NMOS would leak several pA
* from VG with a clipped output near 0.1 V (VGS of only -0.1 V).
xrsp1 VGP RST RSP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  $ about 10 kohm with xrsp2
xrsp2 RSP RST OAP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  $ minimum length leaks least here
xrsp3 RSP RST VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak pull-up, on only after the NMOS are off
xrsn1 VGN RST RSN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  $ matched to the VGP side
xrsn2 RSN RST OAN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xrsn3 RSN RST VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* CHARGE INJECTION DUMMIES
* Half-size and shorted, driven by RSTB, to take back the channel charge that
* the VG-side device releases.
xrdp VGP RSTB VGP VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ dummy, shorted
xrdn VGN RSTB VGN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ dummy, shorted

* LEAKAGE SINKS
* The thin-oxide pair sources 3 to 50 pA into each VG through its gate, far more than
* the pseudo-resistors carry, so VG rises until that current finds a way out. Without
* a sink it settles 0.15 to 0.3 V above OA, where the tail leaves saturation. The gate
* tunnelling of an inverted NMOS to ground takes the current and holds VG within
* about 0.13 V of OA (above it at slow_cold, below it at fast_hot).
xsinkp VSS VGP VSS VSS sg13_lv_nmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ 9 um2 keeps the tail saturated at ss, 1.08 V
xsinkn VSS VGN VSS VSS sg13_lv_nmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ matched to xsinkp

.ends altzin_vgbias
