* LOGIC GATES

.subckt altzin_clkgen_inv VDD VSS A Y
xn Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, leaks least
xp Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ twice the NMOS for balanced edges
.ends altzin_clkgen_inv

.subckt altzin_clkgen_drv VDD VSS A Y
xn Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ sub-ns edges into 100 fF of chopper gates
xp Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ twice the NMOS for balanced edges
.ends altzin_clkgen_drv

.subckt altzin_clkgen_nand2 VDD VSS A B Y
xna Y A m VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum, static enable path
xnb m B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, static enable path
xpa Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, static enable path
xpb Y B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, static enable path
xwire m VSS cparasitic c=1f  $ wire at the stack node
.ends altzin_clkgen_nand2

.subckt altzin_clkgen_nor2 VDD VSS A B Y
xna Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum
xnb Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum
xpa m A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ series pair, wider to match the NMOS
xpb Y B m VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ series pair, wider to match the NMOS
xwire m VSS cparasitic c=1f  $ wire at the stack node
.ends altzin_clkgen_nor2

.subckt altzin_clkgen_aoi21 VDD VSS A B C Y
xna Y A m VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ series pair, twice the single NMOS
xnb m B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc Y C VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpa n A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ parallel pair in series with C
xpb n B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpc Y C n VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xwirem m VSS cparasitic c=1f  $ wire at the stack nodes
xwiren n VSS cparasitic c=1f
.ends altzin_clkgen_aoi21

* Long-channel inverter pair for the break-before-make gap. Each stage drives
* only the next one, so its edges stay within a few nanoseconds.
.subckt altzin_clkgen_slow VDD VSS A Y
xn1 m A VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp1 m A VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2 Y m VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp2 Y m VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwire m VSS cparasitic c=1f
.ends altzin_clkgen_slow

.subckt altzin_clkgen VDD VSS CLK EN RDY CMP_D CHOP_D TRK_D RST_D CLKO ENO PH1 PH1B PH2 PH2B Q1 Q1B Q2 Q2B TRK TRKB CKC RST RSTB PARK

* CLOCK AND ENABLE
xclk1 VDD VSS CLK clock_bar altzin_clkgen_inv
xclko VDD VSS clock_bar CLKO altzin_clkgen_inv
xen1 VDD VSS EN RDY enb altzin_clkgen_nand2
xen2 VDD VSS enb ENO altzin_clkgen_inv

* TRACK SWITCHES
* TRK and TRKB come through two stages each, a transmission gate standing in for
* the inverter on the TRKB side, so that both halves of the track switches and
* their dummies turn at the same moment. track_open rises two slow stages after
* the driven TRK has fallen, so the demodulator holds before any chopper or
* polarity switch moves.
xtrk1 VDD VSS TRK_D track_bar altzin_clkgen_inv
xtrk VDD VSS track_bar TRK altzin_clkgen_drv
xtrkn track_copy VDD TRK_D VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ always on, matches xtrk1
xtrkp track_copy VSS TRK_D VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrkb VDD VSS track_copy TRKB altzin_clkgen_drv
xtrks VDD VSS TRK track_late altzin_clkgen_slow
xtrko VDD VSS track_late track_open altzin_clkgen_inv

* NON-OVERLAPPING CHOP PHASES
* While the demodulator tracks, both AOI gates see only the other phase and
* the pair holds its state. A new CHOP level takes effect only once
* track_open rises. Each phase waits for the other's polarity drivers to fall,
* plus two slow stages, so both switch sets break before either makes.
xchop1 VDD VSS CHOP_D chopb altzin_clkgen_inv
xchop2 VDD VSS chopb chop altzin_clkgen_inv
xaoi1 VDD VSS chopb track_open hold2 phase1 altzin_clkgen_aoi21
xaoi2 VDD VSS chop track_open hold1 phase2 altzin_clkgen_aoi21
xhold1 VDD VSS Q1 hold1 altzin_clkgen_slow
xhold2 VDD VSS Q2 hold2 altzin_clkgen_slow

* POLARITY SWITCH PHASES
xq1a VDD VSS phase1 phase1_bar altzin_clkgen_inv
xq1 VDD VSS phase1_bar Q1 altzin_clkgen_drv
xq1b VDD VSS phase1 Q1B altzin_clkgen_drv
xq2a VDD VSS phase2 phase2_bar altzin_clkgen_inv
xq2 VDD VSS phase2_bar Q2 altzin_clkgen_drv
xq2b VDD VSS phase2 Q2B altzin_clkgen_drv

* INPUT CHOPPER PHASES
* Both phases are forced high through reset, and are released with PARK.
xph1a VDD VSS phase1 resetp chopper1_bar altzin_clkgen_nor2
xph1 VDD VSS chopper1_bar PH1 altzin_clkgen_drv
xph1c VDD VSS chopper1_bar chopper1 altzin_clkgen_inv
xph1b VDD VSS chopper1 PH1B altzin_clkgen_drv
xph2a VDD VSS phase2 resetp chopper2_bar altzin_clkgen_nor2
xph2 VDD VSS chopper2_bar PH2 altzin_clkgen_drv
xph2c VDD VSS chopper2_bar chopper2 altzin_clkgen_inv
xph2b VDD VSS chopper2 PH2B altzin_clkgen_drv

* RESET AND PARK
* PARK enters reset with RST_D and leaves it only after the driven RST has
* fallen and two slow stages have passed, so the C_FB shorts open before the
* chopper and DAC resume.
xrst1 VDD VSS RST_D reset_bar altzin_clkgen_inv
xrst VDD VSS reset_bar RST altzin_clkgen_drv
xrstb VDD VSS RST_D RSTB altzin_clkgen_drv
xrsts VDD VSS RST reset_late altzin_clkgen_slow
xpark1 VDD VSS RST_D reset_late parkb altzin_clkgen_nor2
xpark VDD VSS parkb PARK altzin_clkgen_drv
xresetp VDD VSS parkb resetp altzin_clkgen_inv

* COMPARATOR CLOCK
* CMP from the logic rises on the falling CLK edge of a trial phase and falls on
* the next falling edge, so CKC is a buffered copy of it. The comparator holds
* its decision through the chop edge, where the logic takes DEC, and stands
* reset outside the search.
xcmp1 VDD VSS CMP_D compare_bar altzin_clkgen_inv
xckc VDD VSS compare_bar CKC altzin_clkgen_drv

.ends altzin_clkgen
