* LOGIC GATES

.subckt altzin_dac_inv VDD VSS A Y
xn Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, leaks least
xp Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ twice the NMOS for balanced edges
.ends altzin_dac_inv

.subckt altzin_dac_nor2 VDD VSS A B Y
xna Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives a line switch gate
xnb Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa m A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ series pair, wider to match the NMOS
xpb Y B m VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xwire m VSS cparasitic c=1f  $ wire at the stack node
.ends altzin_dac_nor2

* One line: VCALH when SEL is high, VCALL otherwise. The low-side gate follows
* the high-side gate through one inverter, so the line breaks before it makes
* when it falls and overlaps for one gate delay (under 0.1 ns) when it rises.
* The overlap only loads the two bench levels and leaves no charge on VG.
.subckt altzin_dac_line VDD VSS VCALH VCALL SEL LINE
xlow VDD VSS SEL low altzin_dac_inv
xhigh LINE SEL VCALH VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ a line carries 127 units, about 1 pF; settles in a few ns
xlowsw LINE low VCALL VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ same as the VCALH switch
.ends altzin_dac_line

* One bit. The code changes only at chop edges and holds through a phase, so
* the plates switch between the two lines, not between the levels.
.subckt altzin_dac_bit VDD VSS LA LB D P N
xdb VDD VSS D db altzin_dac_inv
xdbuf VDD VSS db dbuf altzin_dac_inv
xpa P dbuf LA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ MSB plate follows its line within 10 ns
xpb P db LB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xna N db LA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb N dbuf LB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends altzin_dac_bit

.subckt altzin_dac VDD VSS VGP VGN VCALH VCALL PH1 PARK D6 D5 D4 D3 D2 D1 D0

* CHOPPED LINES
* Line A sits at VCALH only in phase 2 and line B only in phase 1; both sit at
* VCALL while parked. On VGP a bit-1 plate takes line A and a bit-0 plate line
* B; VGN is mirrored. A bit-1 unit on VGP is therefore at VCALL while XP carries
* INP, and code c subtracts (2c - 127) C_u (VCALH - VCALL) of input charge.
xph1b VDD VSS PH1 phase_bar altzin_dac_inv
xsela VDD VSS PARK PH1 select_a altzin_dac_nor2
xselb VDD VSS PARK phase_bar select_b altzin_dac_nor2
xla VDD VSS VCALH VCALL select_a la altzin_dac_line
xlb VDD VSS VCALH VCALL select_b lb altzin_dac_line

* BIT SWITCHES
xb6 VDD VSS la lb D6 p6 n6 altzin_dac_bit
xb5 VDD VSS la lb D5 p5 n5 altzin_dac_bit
xb4 VDD VSS la lb D4 p4 n4 altzin_dac_bit
xb3 VDD VSS la lb D3 p3 n3 altzin_dac_bit
xb2 VDD VSS la lb D2 p2 n2 altzin_dac_bit
xb1 VDD VSS la lb D1 p1 n1 altzin_dac_bit
xb0 VDD VSS la lb D0 p0 n0 altzin_dac_bit

* CAPACITOR ARRAYS
* Each bit is one instance of 2^k units of 9.47 fF, exact in ratio, and its units
* share one mismatch draw.
xcp6 VGP p6 cap_cmim w=2.46u l=2.46u m=64 $ unit C_u, 9.47 fF
xcp5 VGP p5 cap_cmim w=2.46u l=2.46u m=32 $ unit C_u
xcp4 VGP p4 cap_cmim w=2.46u l=2.46u m=16 $ unit C_u
xcp3 VGP p3 cap_cmim w=2.46u l=2.46u m=8  $ unit C_u
xcp2 VGP p2 cap_cmim w=2.46u l=2.46u m=4  $ unit C_u
xcp1 VGP p1 cap_cmim w=2.46u l=2.46u m=2  $ unit C_u
xcp0 VGP p0 cap_cmim w=2.46u l=2.46u m=1  $ unit C_u
xcn6 VGN n6 cap_cmim w=2.46u l=2.46u m=64 $ unit C_u
xcn5 VGN n5 cap_cmim w=2.46u l=2.46u m=32 $ unit C_u
xcn4 VGN n4 cap_cmim w=2.46u l=2.46u m=16 $ unit C_u
xcn3 VGN n3 cap_cmim w=2.46u l=2.46u m=8  $ unit C_u
xcn2 VGN n2 cap_cmim w=2.46u l=2.46u m=4  $ unit C_u
xcn1 VGN n1 cap_cmim w=2.46u l=2.46u m=2  $ unit C_u
xcn0 VGN n0 cap_cmim w=2.46u l=2.46u m=1  $ unit C_u

.ends altzin_dac
