* TIMING
* EN rises twice, once for each bridge offset. The logic leaves reset on the
* first CLK rising edge after EN and the bias's ready flag (trdy), and DONE
* follows that edge by 1.7 ms. After the first calibration the bridge holds for
* 300 us, for its offset. After the second, the EMF steps through 0, +10 mV and
* -10 mV, dwell each. Each level starts 5 us after a chop edge, so it holds one
* whole chop period after its first phase. The second EN rises at least 10 us
* after the first EN falls, 9.63 us after a rising CLK edge (the first EN's place
* in the locked proof), so the logic leaves reset on the next rising edge for any
* ready time under 40 us; the bias restarts faster than from power-up.
.param tclk=30.37u ten1=40u trdy=8u dwell=300u
.param tgrid1={tclk+50u*ceil((ten1+trdy-tclk)/50u)} toff1={tgrid1+2004.93u}
.param en2_place=9.63u
.param ten2={tclk+en2_place+50u*ceil((toff1+10u-tclk-en2_place)/50u)}
.param tgrid2={tclk+50u*ceil((ten2+trdy-tclk)/50u)}
.param tstep2={tgrid2+2004.93u} tstop={tstep2+2*dwell+5u}
.param voff1=40m voff2=-40m vstep=10m
.csparam tstop={tstop}

* KLU. The truncation tolerance stays at 1, where ngspice puts it because of the
* logic's XSPICE devices. At 7 the first step into a quiet clock edge after a long
* step grew to 0.76 ns, and Newton's method moved the comparator's finished latch
* into its other state with no input change (see the design notes). The charge
* floor of the truncation error is ten times the default, which cuts the proof's
* time points by a third; the design notes give what it moves.
.option klu chgtol=1e-13

* SUPPLY
xsupply vdd_src bench_supply
vsupply vdd_src vdd 0

* DAC LEVELS
vcalh vcalh_src 0 {vcalh}
rcalh vcalh_src vcalh 1k
ccalh vcalh 0 10n
vcall vcall_src 0 {vcall}
rcall vcall_src vcall 1k
ccall vcall 0 10n

* BENCH BRIDGE
* Balanced 500 kohm arms; the offset and the step are the EMF in series, half on
* each side so the common mode stays at the bridge midpoint.
vexc exc 0 {vexc}
rtopp exc bp 500k
rbotp bp 0 500k
rtopn exc bn 500k
rbotn bn 0 500k
vemfp inp bp pwl(0 {voff1/2} {toff1} {voff1/2} {toff1+1u} {voff2/2} {tstep2} {voff2/2}
+ {tstep2+1u} {voff2/2+vstep/2} {tstep2+dwell} {voff2/2+vstep/2} {tstep2+dwell+1u} {voff2/2-vstep/2})
vemfn bn inn pwl(0 {voff1/2} {toff1} {voff1/2} {toff1+1u} {voff2/2} {tstep2} {voff2/2}
+ {tstep2+1u} {voff2/2+vstep/2} {tstep2+dwell} {voff2/2+vstep/2} {tstep2+dwell+1u} {voff2/2-vstep/2})

* DEVICE AND LOAD
xdut vdd 0 en clk inp inn vcalh vcall outp outn done altzin
coutp outp 0 2p
coutn outn 0 2p

.control
save v(outp) v(outn) v(done) v(en) v(clk) v(inp) v(bp) v(bn) v(inn) i(vsupply) v(xdut.d6) v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
tran 0.5u $&tstop

* Averages come from running integrals taken on the simulator's own time
* points, so the resampling below can't alias the edges.
let out = v(outp) - v(outn)
let out_integral = integ(out)
let supply_integral = integ(i(vsupply))
let emf = v(inp) - v(bp) + v(bn) - v(inn)
linearize out out_integral supply_integral emf v(done) v(en) v(clk) v(xdut.d6) v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
set wr_singlescale
set wr_vecnames
wrdata proof.txt out out_integral supply_integral emf v(done) v(en) v(clk) v(xdut.d6) v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
.endc
.end
