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
xdemod vdd 0 oap oan outp outn vdd 0 0 vdd vdd 0 demp demn altzin_demod
xcomp vdd 0 demp demn 0 dec altzin_comp
coutp outp 0 2p
coutn outn 0 2p

* VIRTUAL-GROUND PROBES
* VG is set by picoampere gate currents against teraohm paths, where Newton's method
* finds no operating point. Each VG is therefore held by a source, and the control
* section searches for the common level at which the two sources together carry no
* current. There the sources change nothing common, so this is the circuit's own
* common-mode operating point. Each VG sits at the level plus half its side's output
* swing, so VGP - VGN follows OAP - OAN and the OTA's differential loop stays closed
* through the probes with OA free. The differential current left in the probes is the
* mismatch of the gate currents, a fraction of a picoampere; it lies at the solver's
* current floor (abstol, 1 pA), so the differential split of VG over seconds is not
* resolved here and is printed only as that current.
ehalfp halfp 0 oap oan 0.5
ehalfn halfn 0 oan oap 0.5
vprobep vgp halfp dc 0.45
vproben vgn halfn dc 0.45

* PAIR REPLICAS
* The drawn core comes in as an extracted netlist of twelve fingers a side, whose
* device names follow the extraction. Each side's saturation voltage is read from
* a replica of one finger, held at that side's bias by sources, so it draws
* nothing from the circuit.
ereps rep_s 0 tail 0 1
erepgp rep_gp 0 vgp 0 1
erepdp rep_dp 0 d1p 0 1
erepgn rep_gn 0 vgn 0 1
erepdn rep_dn 0 d1n 0 1
xrepp rep_dp rep_gp rep_s rep_s sg13_lv_pmos w=8u l=1.5u ng=1 as=1.52p ad=1.52p ps=8.38u pd=8.38u
xrepn rep_dn rep_gn rep_s rep_s sg13_lv_pmos w=8u l=1.5u ng=1 as=1.52p ad=1.52p ps=8.38u pd=8.38u

* CONVERGENCE CANARY
* A failed operating point silently becomes a transient one. This node reaches
* its source only in a true DC solution; a transient fallback leaves it near 0 V.
vcanary canary_src 0 dc 1
rcanary canary_src canary 1meg
ccanary canary 0 1

.control
* SEARCH
* Secant steps on the summed probe current, kept inside the bracket (Illinois). The
* search stops once the current is within the solver's floor or the bracket is
* narrower than 0.1 mV.
set low = 0.15
set high = 0.65
set failed = 0
set level = 0.45
set step = 0
repeat 24
  if $failed > 0
    break
  end
  if $step < 0.5
    set value = "$low"
  else
    if $step < 1.5
      set value = "$high"
    else
      let next = $high - ($f_high)*(($high) - ($low))/(($f_high) - ($f_low))
      set value = "$&next"
    end
  end
  alter vprobep dc = $value
  alter vproben dc = $value
  op
  if v(canary) < 0.999
    set failed = 1
  end
  let probe = i(vprobep) + i(vproben)
  set f_value = "$&probe"
  destroy all
  echo vgdc: level $value V, summed probe current $f_value A

  if $step < 0.5
    set f_low = "$f_value"
  else
    if $step < 1.5
      set f_high = "$f_value"
      let bracketed = ($f_low)*($f_high)
      if bracketed > 0
        echo "vgdc: the probe current keeps its sign across the bracket"
        set failed = 1
      end
    else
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
      set level = "$value"
      let small = abs($f_value)
      let narrow = abs(($high) - ($low))
      if small < 2e-13
        break
      end
      if narrow < 1e-4
        break
      end
    end
  end
  let step = $step + 1
  set step = "$&step"
end

* OPERATING POINT
alter vprobep dc = $level
alter vproben dc = $level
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
  let probe_sum_pa = 1e12*(i(vprobep) + i(vproben))
  let probe_diff_pa = 1e12*(i(vprobep) - i(vproben))
  let tail_vdsat_v = @n.xota.xptail.nsg13_lv_pmos[vdss]
  let pairp_vdsat_v = @n.xrepp.nsg13_lv_pmos[vdss]
  let pairn_vdsat_v = @n.xrepn.nsg13_lv_pmos[vdss]
  let idd_ua = 1e6*(i(vddbias) + i(vddota))
  print vgp_v vgn_v oap_v oan_v tail_v vdd_v d1p_v d1n_v tail_vdsat_v pairp_vdsat_v pairn_vdsat_v > vgdc_op.txt
  print probe_sum_pa probe_diff_pa idd_ua
end
.endc
.end
