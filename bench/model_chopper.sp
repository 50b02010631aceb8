altzin chopper charge per chop edge, with VG and OA held
.include ../cir/altzin_clkgen.sp
.include ../cir/altzin_core.sp
.include ../cir/altzin_vgbias.sp
.include ../cir/altzin_dac.sp
.include ../cir/altzin_demod.sp
.include clock.inc

* The core's chopper switches between two stiff input sources, while sources hold
* VG and OA at the common level, so every charge that an input source delivers at
* a chop edge goes into X. The input is +10 mV until 400 us and -10 mV after, so
* the difference between edges of the same kind gives the capacitance at X and the
* mean gives the charge that the switches themselves inject. During reset both
* phases are on and short the two inputs through the chopper: an operating point
* with 10 mV across reads that resistance, and the transient then starts with the
* inputs equal, so that no reset current runs into the charge meters. The clock
* generator, DAC, demodulator and reset switches load the phase lines as in the CCIA.
.param vin=10m vshort=10m

vdd vdd 0 {vdd}
vcalh vcalh 0 {vcalh}
vcall vcall 0 {vcall}

* INPUT SOURCES
* An F element copies each source current onto 1 pF, so v(qinp) and v(qinn) read the
* delivered charge in pC. The meters start from zero: in an operating point the
* chip's leakage into the teraohm puts them at hundreds of volts at fast_hot,
* where the operating point then failed.
vinp inp_src 0 pwl(0 {vexc/2+vshort/2} 204u {vexc/2+vshort/2} 205u {vexc/2+vin/2} 400u {vexc/2+vin/2} 401u {vexc/2-vin/2})
vinn inn_src 0 pwl(0 {vexc/2-vshort/2} 204u {vexc/2-vshort/2} 205u {vexc/2-vin/2} 400u {vexc/2-vin/2} 401u {vexc/2+vin/2})
vminp inp_src inp 0
vminn inn_src inn 0
finp 0 qinp vminp 1
cqinp qinp 0 1p
rqinp qinp 0 1t
finn 0 qinn vminn 1
cqinn qinn 0 1p
rqinn qinn 0 1t
.ic v(qinp)=0 v(qinn)=0

* HELD NODES
* VG and OA at the output common level, the pair's tail and drains near their
* operating levels.
vvgp vgp 0 0.45
vvgn vgn 0 0.45
voap oap 0 0.45
voan oan 0 0.45
vtail tail 0 0.77
vd1p d1p 0 0.3
vd1n d1n 0 0.3

* LOGIC STAND-IN
* As in the fixed-code rig: reset until the mid-phase edge at 200 us, then
* chopping with the demodulator tracking in the second half of each phase.
xclock clk bench_clock params: delay=50u
vchop chop 0 pulse(0 {vdd} 50.03u 1n 1n 99.999u 200u)
vtrk trk 0 pulse(0 {vdd} 100.03u 1n 1n 49.999u 100u)
vrst rst 0 pwl(0 {vdd} 200.03u {vdd} 200.031u 0)

xclkgen vdd 0 clk vdd vdd 0 chop trk rst clko eno ph1 ph1b ph2 ph2b
+ q1 q1b q2 q2b trkg trkgb ckc rstg rstgb park altzin_clkgen
xcore vdd 0 inp inn ph1 ph1b ph2 ph2b vgp vgn tail d1p d1n oap oan altzin_core
xvgbias vdd 0 vgp vgn oap oan rstg rstgb altzin_vgbias
xdac vdd 0 vgp vgn vcalh vcall q1 park vdd 0 0 0 0 0 0 altzin_dac
xdemod vdd 0 oap oan outp outn q1 q1b q2 q2b trkg trkgb demp demn altzin_demod
coutp outp 0 2p
coutn outn 0 2p

.control
set wr_singlescale
set wr_vecnames
op
let short_ohm = (v(inp) - v(inn))/i(vminp)
echo "short_ohm = $&short_ohm"
alterparam vshort=0
reset
save v(qinp) v(qinn) v(ph1) v(ph2) v(inp) v(inn) v(vdd)
tran 0.2u 600u
let phase = 2 - (v(ph1) gt 0.5*v(vdd))
let both = (v(ph1) gt 0.5*v(vdd)) * (v(ph2) gt 0.5*v(vdd))
let bridge = v(inp) - v(inn)
wrdata chopper.txt v(qinp) v(qinn) phase both bridge
.endc
.end
