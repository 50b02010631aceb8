altzin loop gain of the CCIA, differential and common mode, broken at the OTA output
.include ../cir/altzin_bias.sp
.include ../cir/altzin_core.sp
.include ../cir/altzin_ota.sp
.include ../cir/altzin_vgbias.sp
.include ../cir/altzin_dac.sp
.include ../cir/altzin_demod.sp
.include ../cir/altzin_comp.sp

* The loop opens between the OTA output stage (DP, DN) and everything it drives
* (FP, FN: the feedback and PFL capacitors, pseudo-resistors, demodulator and the
* common-mode sense). Voltage and current are injected there in turn and combined
* as in Middlebrook's method, so the loading on either side stays as it is.
* Choppers are held in phase 1, the DAC at code 64, the demodulator tracking or
* holding, and the comparator precharging.

vdd vdd 0 {vdd}
vexc exc 0 {vexc}
rtopp exc bp 500k
rbotp bp 0 500k
rtopn exc bn 500k
rbotn bn 0 500k
vcalh vcalh_src 0 {vcalh}
rcalh vcalh_src vcalh 1k
ccalh vcalh 0 10n
vcall vcall_src 0 {vcall}
rcall vcall_src vcall 1k
ccall vcall 0 10n

* HELD CONTROLS
vtrack track 0 1
btrk trk 0 v = v(vdd)*v(track)
btrkb trkb 0 v = v(vdd)*(1 - v(track))

xbias vdd 0 vdd ibo ibc vcm rdy altzin_bias
xcore vdd 0 bp bn vdd 0 0 vdd vgp vgn tail d1p d1n fp fn altzin_core
xota vdd 0 ibo ibc vcm tail d1p d1n dp dn fp fn altzin_ota
xvgbias vdd 0 vgp vgn fp fn 0 vdd altzin_vgbias
xdac vdd 0 vgp vgn vcalh vcall vdd 0 vdd 0 0 0 0 0 0 altzin_dac
xdemod vdd 0 fp fn outp outn vdd 0 0 vdd trk trkb demp demn altzin_demod
xcomp vdd 0 demp demn 0 dec altzin_comp
coutp outp 0 2p
coutn outn 0 2p

* VIRTUAL-GROUND HOLDS
* The pair's gate current sets VG, against picoampere paths that Newton's method
* can't resolve, so a source through 1 GH holds each VG at OA plus a level. The
* control section searches for the level at which the holds carry no current,
* which is the circuit's own operating point; above 1 Hz the holds are open.
lvgp vgp hp 1g
vholdp hp fp dc 0
lvgn vgn hn 1g
vholdn hn fn dc 0

* HELD NODES
* While the demodulator holds, OUT has no DC path, and the operating point fails
* (gmin and source stepping, then a transient fallback). A 1 GH inductor to the
* same-side output gives OUT the level that tracking leaves; above 1 Hz it is open.
lheldp outp fp 1g
lheldn outn fn 1g

* INJECTION
vinjp dp fp dc 0 ac 0
vinjn dn fn dc 0 ac 0
iinjp 0 fp dc 0 ac 0
iinjn 0 fn dc 0 ac 0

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
let slip = abs(v(vgp) - v(fp) - ($low)) + abs(v(vgn) - v(fn) - ($low))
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
let slip = abs(v(vgp) - v(fp) - ($high)) + abs(v(vgn) - v(fn) - ($high))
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
  let slip = abs(v(vgp) - v(fp) - ($level)) + abs(v(vgn) - v(fn) - ($level))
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
let pm_track = 0
let pm_hold = 0
let cm_track = 0
let cm_hold = 0
let pm_10meg = 360
let level_mv = 1000*$level
let hold_pa = 1e12*$hold_high

foreach rarm 500e3 10e6
  alter rtopp = $rarm
  alter rbotp = $rarm
  alter rtopn = $rarm
  alter rbotn = $rarm
  foreach held 1 0
    alter vtrack dc = $held
    foreach sign -1 1
      if $sign < 0
        set nhalf = -0.5
        set loopname = differential
      else
        set nhalf = 0.5
        set loopname = common
      end

      * the operating point that each ac run starts from
      alter vinjp acmag = 0
      alter vinjn acmag = 0
      alter iinjp acmag = 0
      alter iinjn acmag = 0
      op
      let slip = abs(v(vgp) - v(fp) - ($level)) + abs(v(vgn) - v(fn) - ($level))
      if slip < 1e-9
        set converged = 1
      else
        set failed = 1
      end

      * voltage injection
      alter vinjp acmag = 0.5
      alter vinjn acmag = $nhalf
      ac dec 20 10 100meg
      set vplot = $curplot

      * current injection
      alter vinjp acmag = 0
      alter vinjn acmag = 0
      alter iinjp acmag = 0.5
      alter iinjn acmag = $nhalf
      ac dec 20 10 100meg

      let tv = -({$vplot}.v(dp) + $sign*{$vplot}.v(dn))/({$vplot}.v(fp) + $sign*{$vplot}.v(fn))
      let iy = -(i(vinjp) + $sign*i(vinjn))
      let ti = iy/(1 - iy)
      let loop = (tv*ti - 1)/(tv + ti + 2)
      let loop_db = db(loop)
      let loop_ph = 180/pi*cph(loop)
      meas ac fcross when loop_db=0 fall=last
      meas ac phcross find loop_ph when loop_db=0 fall=last
      let margin = 180 + phcross
      echo "loop: $loopname, source $rarm ohm, tracking $held, crossover $&fcross Hz, margin $&margin deg"

      if $rarm < 1e6
        if $sign < 0
          if $held > 0
            let pm_track = margin
          else
            let pm_hold = margin
          end
        else
          if $held > 0
            let cm_track = margin
          else
            let cm_hold = margin
          end
        end
      else
        if $sign < 0
          if margin < pm_10meg
            let pm_10meg = margin
          end
        end
      end
    end
  end
end

* FIGURES
* printed only when every operating point held its level
if $failed > 0
  echo "loop: no operating point with VG at OA plus the searched level; figures withheld"
else
  let pm_deg = pm_track
  if pm_hold < pm_deg
    let pm_deg = pm_hold
  end
  let cmfb_pm_deg = cm_track
  if cm_hold < cmfb_pm_deg
    let cmfb_pm_deg = cm_hold
  end
  let pm_10meg_deg = pm_10meg
  let vg_level_mv = level_mv
  print pm_track pm_hold cm_track cm_hold hold_pa
  print pm_deg cmfb_pm_deg pm_10meg_deg vg_level_mv
end
.endc
.end
