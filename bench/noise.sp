altzin input-referred noise of the unchopped CCIA
.include ../cir/altzin_bias.sp
.include ../cir/altzin_core.sp
.include ../cir/altzin_ota.sp
.include ../cir/altzin_vgbias.sp
.include ../cir/altzin_dac.sp
.include ../cir/altzin_demod.sp
.include ../cir/altzin_comp.sp

* Choppers held in phase 1, DAC at code 64, demodulator tracking. ngspice has no
* periodic noise analysis, so the chopped amplifier's noise is estimated from this
* unchopped one at the chop frequency. The bench bridge keeps its 500 kohm source
* impedance; its arms are noiseless in the first run, which gives the front end's
* own noise, and noisy in the second, which gives the bridge's share apart.

vdd vdd 0 {vdd}
vexc exc 0 {vexc}
rtopp exc bp 500k noisy=0
rbotp bp 0 500k noisy=0
rtopn exc bn 500k noisy=0
rbotn bn 0 500k noisy=0
vsig inp bp dc 0 ac 1
vcalh vcalh_src 0 {vcalh}
rcalh vcalh_src vcalh 1k noisy=0
ccalh vcalh 0 10n
vcall vcall_src 0 {vcall}
rcall vcall_src vcall 1k noisy=0
ccall vcall 0 10n

xbias vdd 0 vdd ibo ibc vcm rdy altzin_bias
xcore vdd 0 inp bn vdd 0 0 vdd vgp vgn tail d1p d1n oap oan altzin_core
xota vdd 0 ibo ibc vcm tail d1p d1n oap oan oap oan altzin_ota
xvgbias vdd 0 vgp vgn oap oan 0 vdd altzin_vgbias
xdac vdd 0 vgp vgn vcalh vcall vdd 0 vdd 0 0 0 0 0 0 altzin_dac
xdemod vdd 0 oap oan outp outn vdd 0 0 vdd vdd 0 altzin_demod
xcomp vdd 0 outp outn 0 dec altzin_comp
coutp outp 0 2p
coutn outn 0 2p

* The virtual grounds keep the DC level that reset leaves them at (VG = OA);
* an inductor is noiseless and open at the frequencies of interest.
lvgp vgp oap 1g
lvgn vgn oan 1g


.control
noise v(oap,oan) vsig dec 20 500 20k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_quiet.txt inoise_spectrum

* Same source impedance, now with its noise
alter rtopp noisy=1
alter rbotp noisy=1
alter rtopn noisy=1
alter rbotn noisy=1
noise v(oap,oan) vsig dec 20 500 20k
setplot noise3
wrdata noise_bridge.txt inoise_spectrum
.endc
.end
