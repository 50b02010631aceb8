* Testbench rig: the CCIA with its bias, clock generator and comparator, clocked
* by sources that stand in for the calibration logic with a fixed DAC code. They
* switch 30 ns after each CLK edge starts, as the logic's bridges do, and play
* its sequence outside the search: reset until the mid-phase edge at 200 us,
* then chopping with the demodulator tracking in the second half of each phase
* and the comparator held reset. CLK runs at 20 kHz with its first rising edge
* at 50 us, so chop edges fall at 50 us + n x 100 us.

.include ../cir/altzin_bias.sp
.include ../cir/altzin_clkgen.sp
.include ../cir/altzin_ccia.sp
.include ../cir/altzin_comp.sp
.include clock.inc

.subckt fixed_code_rig VDD INP INN VCALH VCALL OAP OAN OUTP OUTN Q1 params: code=64

* LOGIC STAND-IN
xclock clk bench_clock params: delay=50u
vchop chop 0 pulse(0 {vdd} 50.03u 1n 1n 99.999u 200u)
vtrk trk 0 pulse(0 {vdd} 100.03u 1n 1n 49.999u 100u)
vrst rst 0 pwl(0 {vdd} 200.03u {vdd} 200.031u 0)
vd6 d6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vd5 d5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd0 d0 0 {vdd*(code-2*floor(code/2))}

* FRONT END
xbias VDD 0 VDD ib_ota ib_cmfb vcm rdy altzin_bias
xclkgen VDD 0 clk VDD rdy 0 chop trk rst clko eno ph1 ph1b ph2 ph2b
+ Q1 q1b q2 q2b trkg trkgb ckc rstg rstgb park altzin_clkgen
xccia VDD 0 INP INN VCALH VCALL ib_ota ib_cmfb vcm ph1 ph1b ph2 ph2b
+ Q1 q1b q2 q2b trkg trkgb rstg rstgb park d6 d5 d4 d3 d2 d1 d0 OAP OAN OUTP OUTN demp demn altzin_ccia
xcomp VDD 0 demp demn ckc dec altzin_comp

.ends fixed_code_rig
