.subckt altzin_ota VDD VSS IB_OTA IB_CMFB VCM TAIL D1P D1N OAP OAN SNP SNN

* BIAS
* Copies of the unit mirror are drawn as fingers of the unit width, so every ratio
* is exact at each corner.
xpbias IB_OTA IB_OTA VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit mirror at 250 nA, long for matching and rout
xptail TAIL IB_OTA VDD VDD sg13_lv_pmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ 8 units, 2 uA pair tail for the pair's thermal noise
xpcasc VBC IB_OTA VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ one unit into the cascode bias diode
xncasc VBC VBC VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ strong inversion, leaves 0.12 to 0.2 V across each load

* FIRST-STAGE LOADS
* NMOS here has an Early voltage of only 1.5 to 3 V at low drain voltage, so the
* loads are cascoded and the pair's own output resistance sets the stage gain.
xnloadp LP CMX VSS VSS sg13_lv_nmos w=12u l=24u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ 1.1 uA, 288 um2 for flicker; the common-mode loop drives the gate
xnloadn LN CMX VSS VSS sg13_lv_nmos w=12u l=24u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ matched to xnloadp
xncp D1P VBC LP VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ cascode, weak inversion for the least headroom, 16 um2 for flicker
xncn D1N VBC LN VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ matched to xncp

* ANTI-LATCH SOURCES
* Small fixed currents into D1. With the pair cut off (VG near VDD at power-up or in
* reset, when VG is tied to OA) they still turn the second stage on and pull OA down,
* so the state with both outputs at VDD can't hold. Below about 0.1 uA the loads
* sink them and that state holds at slow_cold.
xpkp D1P IB_OTA VDD VDD sg13_lv_pmos w=3u l=16u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ about 0.1 uA, long for little gm and high rout
xpkn D1N IB_OTA VDD VDD sg13_lv_pmos w=3u l=16u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ matched to xpkp

* SECOND STAGE
* OAP is driven from D1N so that VGP is the inverting input for OAP. Long NMOS for
* rout without a cascode, which keeps the swing down to 0.1 V.
xn2p OAN D1P VSS VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 1 uA at W/L of 0.5 lifts D1 to 0.28 V, above the cascode
xn2n OAP D1N VSS VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matched to xn2p
xp2p OAP IB_OTA VDD VDD sg13_lv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  $ 4 units, 1 uA output current source
xp2n OAN IB_OTA VDD VDD sg13_lv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  $ 4 units, 1 uA output current source

* MILLER COMPENSATION
* 2.7 pF keeps the loop crossover near 30 kHz with the pair's 1 uA a side and the
* feedback factor of 0.022, so OA settles to 0.01% well within the 50 us before
* the demodulator tracks.
* The series resistor moves the right-half-plane zero of gm2/Cc into the left half.
xccp D1N ZP cap_cmim w=42u l=42u  $ 2.7 pF
xccn D1P ZN cap_cmim w=42u l=42u  $ 2.7 pF
xrzp ZP OAP VSS rppd w=0.5u l=150u b=3  $ 312 kohm, zero near the common-mode crossover
xrzn ZN OAN VSS rppd w=0.5u l=150u b=3  $ matched to xrzp

* COMMON-MODE FEEDBACK
* Two pairs compare each output with VCM. The output-side drains feed the diode
* that sets CMX, so a rising output common mode lowers the load gates.
xpcbias IB_CMFB IB_CMFB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit mirror at 250 nA
xpctaila CTA IB_CMFB VDD VDD sg13_lv_pmos w=4u l=4u ng=2 as=0.76p ad=0.68p ps=6.76u pd=4.76u  $ 2 units, 0.5 uA a pair; the long pairs keep the loop slower than the output pole
xpctailb CTB IB_CMFB VDD VDD sg13_lv_pmos w=4u l=4u ng=2 as=0.76p ad=0.68p ps=6.76u pd=4.76u  $ as xpctaila
xpcap CMX SNP CTA VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long and narrow, gm/I_D near 10 slows the common-mode loop
xpcar VSS VCM CTA VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ reference side
xpcbn CMX SNN CTB VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ sense of OAN
xpcbr VSS VCM CTB VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ reference side
xncdiode CMX CMX VSS VSS sg13_lv_nmos w=6u l=24u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ 0.5 uA against 1.1 uA in each load, half the load's W/L at its length

.ends altzin_ota
