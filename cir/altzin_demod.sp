.subckt altzin_demod VDD VSS OAP OAN OUTP OUTN PH1 PH1B PH2 PH2B TRK TRKB

* POLARITY SWITCHES
* OA follows the input chopper, so phase 1 takes OUTP from OAN and phase 2 from OAP.
xpnp1 MP PH1 OAN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ about 10 kohm over the 0.1 to 0.8 V swing
xppp1 MP PH1B OAN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpnn1 MN PH1 OAP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xppn1 MN PH1B OAP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpnp2 MP PH2 OAP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xppp2 MP PH2B OAP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpnn2 MN PH2 OAN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xppn2 MN PH2B OAN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TRACK SWITCHES
* Two devices in series on each side, so that the off stack leaks little from the
* 2 pF hold capacitor during the first half of each phase.
xtnp1 MP TRK TP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ R_on of the whole path stays near 30 kohm
xtnp2 TP TRK OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtpp1 MP TRKB TP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtpp2 TP TRKB OUTP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtnn1 MN TRK TN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtnn2 TN TRK OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtpn1 MN TRKB TN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtpn2 TN TRKB OUTN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CHARGE INJECTION DUMMIES
* Half-size and shorted on OUT, driven by the opposite phase, so they take back
* the channel charge that the OUT-side track devices release as they open. The
* charge of both devices depends on the level of OUT, so the dummies cancel its
* signal-dependent part as well.
xdnp OUTP TRKB OUTP VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u  $ half of xtnp2
xdpp OUTP TRK OUTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ half of xtpp2
xdnn OUTN TRKB OUTN VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u  $ half of xtnn2
xdpn OUTN TRK OUTN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ half of xtpn2

* WIRE LOADS
xwoutp OUTP VSS cparasitic c=10f
xwoutn OUTN VSS cparasitic c=10f

.ends altzin_demod
