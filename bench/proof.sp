altzin proof: calibrate a +40 mV and a -40 mV bridge, then amplify +-10 mV steps
.include ../cir/altzin.sp
.include clock.inc
.include supply.inc
.include proof_run.inc

* EN AND CLK
* Both come through 1 kohm onto 100 fF of pad and wire. The EN edges are written
* in 1 ns segments, for the reason given in scripts/bench_clock.py.
ven en_src 0 pwl(0 0 {ten1} 0 {ten1+1n} {0.2*vdd} {ten1+2n} {0.4*vdd} {ten1+3n} {0.6*vdd}
+ {ten1+4n} {0.8*vdd} {ten1+5n} {vdd} {toff1} {vdd} {toff1+1n} {0.8*vdd} {toff1+2n} {0.6*vdd}
+ {toff1+3n} {0.4*vdd} {toff1+4n} {0.2*vdd} {toff1+5n} 0 {ten2} 0 {ten2+1n} {0.2*vdd}
+ {ten2+2n} {0.4*vdd} {ten2+3n} {0.6*vdd} {ten2+4n} {0.8*vdd} {ten2+5n} {vdd})
ren en_src en 1k
cen en 0 100f
xclock clk bench_clock params: delay={tclk}
.end
