altzin input-referred noise of the unchopped CCIA
.include ../cir/altzin_bias.sp
.include ../cir/altzin_core.sp
.include ../cir/altzin_ota.sp
.include ../cir/altzin_vgbias.sp
.include ../cir/altzin_dac.sp
.include ../cir/altzin_demod.sp
.include ../cir/altzin_comp.sp

* Choppers held in phase 1, DAC at code 64, demodulator tracking into 2 pF and the
* comparator. ngspice has no periodic noise analysis, so the chopped amplifier's
* noise is estimated from this unchopped one at the chop frequency. The bench bridge
* keeps its 500 kohm source impedance; its arms are noiseless in the first run, which
* gives the front end's own noise, and noisy in the second, which gives the bridge's
* share apart.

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
xdemod vdd 0 oap oan outp outn vdd 0 0 vdd vdd 0 demp demn altzin_demod
xcomp vdd 0 demp demn 0 dec altzin_comp
coutp outp 0 2p
coutn outn 0 2p

* VIRTUAL-GROUND HOLDS
* The pair's gate current sets VG, against picoampere paths that Newton's method
* can't resolve, so a source through 1 GH holds each VG at OA plus a level. The
* control section searches for the level at which the holds carry no current,
* which is the circuit's own operating point; above 1 Hz the holds are open.
lvgp vgp hp 1g
vholdp hp oap dc 0
lvgn vgn hn 1g
vholdn hn oan dc 0

.control
* OPERATING POINT
* Secant search on the summed hold current, kept inside a bracket. An operating
* point that ngspice did not converge (a transient one, or not a number) breaks
* the hold, so each point is accepted only with VG exactly at OA plus the level.
set low = -0.25
set high = 0.12
set failed = 0
alter vholdp dc = $low
alter vholdn dc = $low
op
let hold = i(vholdp) + i(vholdn)
let slip = abs(v(vgp) - v(oap) - ($low)) + abs(v(vgn) - v(oan) - ($low))
if slip < 1e-9
  set hold_low = "$&hold"
else
  set failed = 1
end
destroy all
alter vholdp dc = $high
alter vholdn dc = $high
op
let hold = i(vholdp) + i(vholdn)
let slip = abs(v(vgp) - v(oap) - ($high)) + abs(v(vgn) - v(oan) - ($high))
if slip < 1e-9
  set hold_high = "$&hold"
else
  set failed = 1
end
destroy all
let bracketed = ($hold_low)*($hold_high)
if bracketed > 0
  set failed = 1
end
set level = 0
repeat 16
  if $failed > 0
    break
  end
  let next = $high - ($hold_high)*(($high) - ($low))/(($hold_high) - ($hold_low))
  set level = "$&next"
  alter vholdp dc = $level
  alter vholdn dc = $level
  op
  let hold = i(vholdp) + i(vholdn)
  let slip = abs(v(vgp) - v(oap) - ($level)) + abs(v(vgn) - v(oan) - ($level))
  if slip < 1e-9
    set hold_level = "$&hold"
  else
    set failed = 1
  end
  destroy all
  let side = ($hold_level)*($hold_high)
  if side < 0
    set low = "$high"
    set hold_low = "$hold_high"
  else
    let halved = ($hold_low)/2
    set hold_low = "$&halved"
  end
  set high = "$level"
  set hold_high = "$hold_level"
  let left = abs($hold_level)
  if left < 1e-13
    break
  end
end

alter vholdp dc = $level
alter vholdn dc = $level
op
let slip = abs(v(vgp) - v(oap) - ($level)) + abs(v(vgn) - v(oan) - ($level))
if slip < 1e-9
  set converged = 1
else
  set failed = 1
end
destroy all

if $failed > 0
  echo "noise: no operating point with VG at OA plus the searched level; spectra withheld"
else
  let vg_level_mv = 1000*$level
  let hold_pa = 1e12*$hold_high
  print vg_level_mv hold_pa

  * The band reaches 10 MHz for the noise that the track-and-hold folds.
  noise v(oap,oan) vsig dec 20 10 10meg
  setplot noise1
  set wr_singlescale
  set wr_vecnames
  wrdata noise_quiet.txt inoise_spectrum onoise_spectrum

  * TRACK PATH
  * OA to the held output while tracking, for the sampled-noise estimate
  ac dec 20 10 10meg
  let track = abs(v(outp) - v(outn))/abs(v(oap) - v(oan))
  wrdata noise_track.txt track

  * Same source impedance, now with its noise
  alter rtopp noisy=1
  alter rbotp noisy=1
  alter rtopn noisy=1
  alter rbotn noisy=1
  noise v(oap,oan) vsig dec 20 10 10meg
  setplot noise3
  wrdata noise_bridge.txt inoise_spectrum
end
.endc
.end
