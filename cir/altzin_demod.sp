.subckt altzin_demod VDD VSS OAP OAN OUTP OUTN PH1 PH1B PH2 PH2B TRK TRKB DEMP DEMN

* POLARITY SWITCHES
* OA follows the input chopper, so phase 1 takes OUTP from OAN and phase 2 from OAP.
* DEMP and DEMN feed the comparator, which decides while they track OUT. OA drives
* them, so the comparator's gate current never loads the held OUT.
xpnp1 DEMP PH1 OAN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ about 10 kohm over the 0.1 to 0.8 V swing
xppp1 DEMP PH1B OAN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpnn1 DEMN PH1 OAP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xppn1 DEMN PH1B OAP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpnp2 DEMP PH2 OAP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xppp2 DEMP PH2B OAP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpnn2 DEMN PH2 OAN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xppn2 DEMN PH2B OAN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TRACK SWITCHES
* Two devices in series on each side, so that the off stack leaks little from the
* 2 pF hold capacitor during the first half of each phase.
xtnp1 DEMP TRK TP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ R_on of the whole path stays near 30 kohm
xtnp2 TP TRK OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtpp1 DEMP TRKB TP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtpp2 TP TRKB OUTP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtnn1 DEMN TRK TN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtnn2 TN TRK OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtpn1 DEMN TRKB TN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtpn2 TN TRKB OUTN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
xwoutp OUTP VSS cparasitic c=10f
xwoutn OUTN VSS cparasitic c=10f

.ends altzin_demod
