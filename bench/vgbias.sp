altzin pseudo-resistor charge with a clipped output
.include ../cir/altzin_vgbias.sp

* Each stack gets 0.7 V across for three chop phases (300 us), the output side high in
* one instance and low in the other. The other stack of each instance sits at
* 0 V with its virtual ground at the same level, so subtracting its charge
* removes the junction leakage into the well that flows with no voltage across.
* An output can't rise above the supply, so at 1.08 V the high side stops at the
* rail with 0.63 V across; driven to 1.15 V it would forward-bias the pseudo-resistor's
* drain into its n-well.
.param vlow=0.1 vclip=0.7
.param vhigh={min(vlow+0.35+vclip, vdd)}

vdd vdd 0 {vdd}
vgp1 vgp1 0 {vlow+0.35}
vgn1 vgn1 0 {vlow+0.35}
vop1 oap1 0 pwl(0 {vlow+0.35} 1u {vhigh})
von1 oan1 0 {vlow+0.35}
xup vdd 0 vgp1 vgn1 oap1 oan1 0 vdd altzin_vgbias

vgp2 vgp2 0 {vlow+vclip}
vgn2 vgn2 0 {vlow+vclip}
vop2 oap2 0 {vlow+vclip}
von2 oan2 0 pwl(0 {vlow+vclip} 1u {vlow})
xdown vdd 0 vgp2 vgn2 oap2 oan2 0 vdd altzin_vgbias

.control
tran 1u 301u
meas tran qup integ i(vgp1) from=1u to=301u
meas tran qupref integ i(vgn1) from=1u to=301u
meas tran qdown integ i(vgn2) from=1u to=301u
meas tran qdownref integ i(vgp2) from=1u to=301u
let up_fc = abs(qup - qupref)*1e15
let down_fc = abs(qdown - qdownref)*1e15
print up_fc down_fc
let charge_fc = up_fc
if down_fc > up_fc
  let charge_fc = down_fc
end
print charge_fc
.endc
.end
