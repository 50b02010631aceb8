* EN AND CLK
* An ordinary testbench clock: a PULSE with 20 ns edges and no breakpoints
* between its corners, and EN with plain 5 ns edges. Both come through 1 kohm
* onto 100 fF of pad and wire, as in the proof.
ven en_src 0 pwl(0 0 {ten1} 0 {ten1+5n} {vdd} {toff1} {vdd} {toff1+5n} 0 {ten2} 0 {ten2+5n} {vdd})
ren en_src en 1k
cen en 0 100f
vclock clock_src 0 pulse(0 {vdd} {tclk} 20n 20n 24.98u 50u)
rclock clock_src clk 1k
cclock clk 0 100f
