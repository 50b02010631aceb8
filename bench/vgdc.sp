altzin operating point of the CCIA with reset released and the choppers static
.include ../cir/altzin_bias.sp
.include ../cir/altzin_core.sp
.include ../cir/altzin_ota.sp
.include ../cir/altzin_vgbias.sp
.include ../cir/altzin_dac.sp
.include ../cir/altzin_demod.sp
.include ../cir/altzin_comp.sp

* Reset released, choppers held in phase 1, DAC at code 64, the bench bridge as the
* source, and the demodulator tracking into 2 pF and the comparator as the load.
* This is the state that the circuit reaches seconds after reset, when each virtual
* ground has settled where the pair's gate current into it is carried away.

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

* The bias and the OTA draw through their own sources, for the supply current.
vddbias vdd vdd_bias 0
vddota vdd vdd_ota 0
xbias vdd_bias 0 vdd ibo ibc vcm rdy altzin_bias
xcore vdd 0 bp bn vdd 0 0 vdd vgp vgn tail d1p d1n oap oan altzin_core
xota vdd_ota 0 ibo ibc vcm tail d1p d1n oap oan oap oan altzin_ota
xvgbias vdd 0 vgp vgn oap oan 0 vdd altzin_vgbias
xdac vdd 0 vgp vgn vcalh vcall vdd 0 vdd 0 0 0 0 0 0 altzin_dac
xdemod vdd 0 oap oan outp outn vdd 0 0 vdd vdd 0 altzin_demod
xcomp vdd 0 outp outn 0 dec altzin_comp
coutp outp 0 2p
coutn outn 0 2p

* VIRTUAL-GROUND PROBES
* VG is set by picoampere gate currents against teraohm paths, where Newton's method
* finds no operating point. Each VG is therefore held by a source, and the control
* section searches for the levels at which the sources carry no current. There the
* sources change nothing, so this is the circuit's own operating point. The common
* level is the mean VG. The differential level is VGP - VGN less OAP - OAN, so the
* OTA closes its loop through the probes while OA is free, and the two sides part
* once OA rails, as the unequal gate currents of a mismatched pair call for.
ehalfp halfp 0 oap oan 0.5
ehalfn halfn 0 oan oap 0.5
vprobep vgp halfp dc 0.45
vproben vgn halfn dc 0.45

* CONVERGENCE CANARY
* A failed operating point silently becomes a transient one. This node reaches
* its source only in a true DC solution; a transient fallback leaves it near 0 V.
vcanary canary_src 0 dc 1
rcanary canary_src canary 1meg
ccanary canary 0 1

.control
* SEARCH
* One level at a time, the common level on the summed probe current and then the
* differential level on the difference of the probe currents, twice over. The common
* level takes secant steps kept inside its bracket (Illinois). The difference is flat
* while OA is free and steep once it rails, where secant steps stall, so the
* differential level is bisected.
set levelc = 0.45
set leveld = 0
set failed = 0
foreach axis 1 2 1 2
  if $axis < 1.5
    set low = 0.3
    set high = 0.65
  else
    set low = -1.4
    set high = 1.4
  end
  set step = 0
  repeat 20
    if $failed > 0
      break
    end
    if $step < 0.5
      set value = "$low"
    else
      if $step < 1.5
        set value = "$high"
      else
        if $axis < 1.5
          let next = $high - ($f_high)*(($high) - ($low))/(($f_high) - ($f_low))
        else
          let next = (($low) + ($high))/2
        end
        set value = "$&next"
      end
    end
    if $axis < 1.5
      set levelc = "$value"
    else
      set leveld = "$value"
    end
    let levelp = $levelc + ($leveld)/2
    let leveln = $levelc - ($leveld)/2
    alter vprobep dc = $&levelp
    alter vproben dc = $&leveln
    op
    if v(canary) < 0.999
      set failed = 1
    end
    if $axis < 1.5
      let probe = i(vprobep) + i(vproben)
    else
      let probe = i(vprobep) - i(vproben)
    end
    set f_value = "$&probe"
    destroy all

    if $step < 0.5
      set f_low = "$f_value"
    else
      if $step < 1.5
        set f_high = "$f_value"
        let bracketed = ($f_low)*($f_high)
        if bracketed > 0
          echo "vgdc: the probe current keeps its sign across the bracket of axis $axis"
          set failed = 1
        end
      else
        if $axis < 1.5
          let side = ($f_value)*($f_high)
          if side < 0
            set low = "$high"
            set f_low = "$f_high"
          else
            let halved = ($f_low)/2
            set f_low = "$&halved"
          end
          set high = "$value"
          set f_high = "$f_value"
        else
          let side = ($f_value)*($f_low)
          if side < 0
            set high = "$value"
            set f_high = "$f_value"
          else
            set low = "$value"
            set f_low = "$f_value"
          end
        end
        let small = abs($f_value)
        if small < 5e-14
          break
        end
      end
    end
    let step = $step + 1
    set step = "$&step"
  end
end

* OPERATING POINT
let levelp = $levelc + ($leveld)/2
let leveln = $levelc - ($leveld)/2
alter vprobep dc = $&levelp
alter vproben dc = $&leveln
op
if v(canary) < 0.999
  set failed = 1
end
if $failed > 0
  echo "vgdc: no DC operating point with the virtual grounds searched; figures withheld"
else
  let vgp_v = v(vgp)
  let vgn_v = v(vgn)
  let oap_v = v(oap)
  let oan_v = v(oan)
  let tail_v = v(tail)
  let vdd_v = v(vdd)
  let d1p_v = v(d1p)
  let d1n_v = v(d1n)
  let probep_pa = 1e12*i(vprobep)
  let proben_pa = 1e12*i(vproben)
  let tail_vdsat_v = @n.xota.xptail.nsg13_lv_pmos[vdss]
  let pairp_vdsat_v = @n.xcore.xpinp.nsg13_lv_pmos[vdss]
  let pairn_vdsat_v = @n.xcore.xpinn.nsg13_lv_pmos[vdss]
  let idd_ua = 1e6*(i(vddbias) + i(vddota))
  print vgp_v vgn_v oap_v oan_v tail_v vdd_v d1p_v d1n_v tail_vdsat_v pairp_vdsat_v pairn_vdsat_v > vgdc_op.txt
  print probep_pa proben_pa idd_ua
end
.endc
.end
