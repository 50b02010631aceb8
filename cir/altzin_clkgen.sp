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

.subckt altzin_clkgen_nand3 VDD VSS A B C Y
xna Y A m1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum, static enable path
xnb m1 B m2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum, static enable path
xnc m2 C VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, static enable path
xpa Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, static enable path
xpb Y B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, static enable path
xpc Y C VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, static enable path
xwire1 m1 VSS cparasitic c=1f  $ wire at the stack nodes
xwire2 m2 VSS cparasitic c=1f
.ends altzin_clkgen_nand3

.subckt altzin_clkgen_nor2 VDD VSS A B Y
xna Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum
xnb Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum
xpa m A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ series pair, wider to match the NMOS
xpb Y B m VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ series pair, wider to match the NMOS
xwire m VSS cparasitic c=1f  $ wire at the stack node
.ends altzin_clkgen_nor2

* Non-inverting delay that holds back only the falling edge. The long NMOS discharges
* the MIM load in about 30 ns at fast_hot and 40 ns at slow_cold, while the rising edge
* goes through a short PMOS in well under 1 ns.
.subckt altzin_clkgen_delay VDD VSS A Y
xin VDD VSS A n altzin_clkgen_inv
xn Y n VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ long channel sets the slow fall, about 1 uA
xp Y n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ fast rise
xc Y VSS cap_cmim w=5u l=5u                                                              $ 38 fF sets the delay with the NMOS
.ends altzin_clkgen_delay

.subckt altzin_clkgen VDD VSS CLK EN RDY CMP_D CHOP_D TRK_D RST_D CLKO ENO PH1 PH1B PH2 PH2B Q1 Q1B Q2 Q2B TRK TRKB CKC RST RSTB PARK

* CLOCK AND ENABLE
xclk1 VDD VSS CLK clock_bar altzin_clkgen_inv
xclk2 VDD VSS clock_bar clock altzin_clkgen_inv
xclko VDD VSS clock_bar CLKO altzin_clkgen_inv
xen1 VDD VSS EN RDY enb altzin_clkgen_nand2
xen2 VDD VSS enb ENO altzin_clkgen_inv

* NON-OVERLAPPING CHOP PHASES
xchop1 VDD VSS CHOP_D chopb altzin_clkgen_inv
xchop2 VDD VSS chopb chop altzin_clkgen_inv
xnor1 VDD VSS chopb hold2 phase1 altzin_clkgen_nor2
xnor2 VDD VSS chop hold1 phase2 altzin_clkgen_nor2
xhold1 VDD VSS phase1 hold1 altzin_clkgen_delay
xhold2 VDD VSS phase2 hold2 altzin_clkgen_delay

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
xrst1 VDD VSS RST_D reset_bar altzin_clkgen_inv
xrst VDD VSS reset_bar RST altzin_clkgen_drv
xrstb VDD VSS RST_D RSTB altzin_clkgen_drv
xpark1 VDD VSS RST_D park1 altzin_clkgen_delay
xpark2 VDD VSS park1 park2 altzin_clkgen_delay
xpark3 VDD VSS park2 parkb altzin_clkgen_inv
xpark VDD VSS parkb PARK altzin_clkgen_drv
xresetp VDD VSS parkb resetp altzin_clkgen_inv

* TRACK AND COMPARATOR CLOCK
* The comparator evaluates at the falling CLK edge 75 us into a phase and stays
* evaluated through the chop edge and the hold half. It resets only at the next
* mid-phase edge, when the demodulator tracks again: a reset during hold changes
* the charge on its 12 um2 input gates and moved the held OUT by 8.7%.
* CKC = NAND(TRK, CLK with its rising edge held back about 70 ns, CMP), so that
* at a chop edge TRK has fallen before the late CLK rises, and CKC can't glitch.
* CMP from the logic is high only in the search phases; outside them the
* comparator stays reset and leaves the held OUT alone.
xtrk1 VDD VSS TRK_D track_bar altzin_clkgen_inv
xtrk VDD VSS track_bar TRK altzin_clkgen_drv
xtrkb VDD VSS TRK_D TRKB altzin_clkgen_drv
xclkd1 VDD VSS clock_bar clock_bar_late1 altzin_clkgen_delay
xclkd2 VDD VSS clock_bar_late1 clock_bar_late altzin_clkgen_delay
xclkl VDD VSS clock_bar_late clock_late altzin_clkgen_inv
xcmp1 VDD VSS CMP_D compare_enable_bar altzin_clkgen_inv
xcmp2 VDD VSS compare_enable_bar compare_enable altzin_clkgen_inv
xckc1 VDD VSS TRK clock_late compare_enable compare altzin_clkgen_nand3
xckc2 VDD VSS compare compare_bar altzin_clkgen_inv
xckc VDD VSS compare_bar CKC altzin_clkgen_drv

.ends altzin_clkgen
