.subckt altzin_core VDD VSS INP INN PH1 PH1B PH2 PH2B VGP VGN TAIL D1P D1N OAP OAN

* INPUT CHOPPER
* Transmission gates pass the 0.6 V bridge level at 1.08 V supply. Half-micron
* channels keep R_on near 20 kohm at slow_cold with little charge to inject.
* During reset PH1 and PH2 are both high, so XP and XN sit at the bridge midpoint.
xchnpp XP PH1 INP VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ INP to XP in phase 1
xchppp XP PH1B INP VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ PMOS twice as wide for equal R_on
xchnnn XN PH1 INN VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ INN to XN in phase 1
xchpnn XN PH1B INN VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ as above
xchnpn XP PH2 INN VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ INN to XP in phase 2
xchppn XP PH2B INN VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ as above
xchnnp XN PH2 INP VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ INP to XN in phase 2
xchpnp XN PH2B INP VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ as above

* INPUT CAPACITORS
* C_IN is 32 units of C_FB for the gain of 32. The top plate comes first. The
* bottom plate faces VG, so its substrate capacitance costs noise and not input
* impedance.
xcinp XP VGP cap_cmim w=9.05u l=9.05u m=32  $ 32 x 124.3 fF
xcinn XN VGN cap_cmim w=9.05u l=9.05u m=32  $ 32 x 124.3 fF

* FEEDBACK CAPACITORS
xcfbp OAP VGP cap_cmim w=9.05u l=9.05u  $ one unit, 124.3 fF
xcfbn OAN VGN cap_cmim w=9.05u l=9.05u  $ one unit, 124.3 fF

* POSITIVE-FEEDBACK LOOP
* Each output recharges the chopped node of the other side. The unit is a little
* larger than C_FB to return C_X/(G-1) of the switch and wire load at X.
xcpflp OAN XP cap_cmim w=9.11u l=9.11u  $ 125.9 fF
xcpfln OAP XN cap_cmim w=9.11u l=9.11u  $ 125.9 fF

* INPUT PAIR
* Deep weak inversion, 144 um2 a side. The gate current of the thin oxide is shot
* noise on VG and dominates at fast_hot; a wide, short device runs at a lower V_SG
* and so leaks less for its area than a longer one. Twelve 8 um fingers,
* interdigitated in the core.
xpinp D1P VGP TAIL TAIL sg13_lv_pmos w=96u l=1.5u ng=12 as=20.64p ad=18.24p ps=117.16u pd=100.56u  $ interdigitated with xpinn
xpinn D1N VGN TAIL TAIL sg13_lv_pmos w=96u l=1.5u ng=12 as=20.64p ad=18.24p ps=117.16u pd=100.56u  $ matched to xpinp

.ends altzin_core
