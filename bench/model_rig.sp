altzin fixed-code rig runs for the real-number model
.include fixed_code.inc
.include supply.inc

* A +10 mV then -10 mV differential source around the bridge midpoint, with rsrc
* across it and csens from each side to ground, in three runs: 1 ohm, 10 Mohm,
* and 5 Mohm with 40 pF, a bridge of 5 Mohm arms whose capacitance holds the chop
* charge for about a phase. The first run gives the model its gain, OTA gain,
* loop settling and offsets; the first two give the input impedance as the zin
* bench reads it, from OA times the chop polarity over whole phases; the third
* gives the loading that a capacitive bridge shows at OUT. The parked chopper
* shorts the bridge outputs in reset, so the third run is longer, to let them
* recover from the release and from the flip for eight phases before each window.
.option klu
.param rsrc=1 csens=0 vin=10m tflip=550u tstop=860u
.csparam tstop={tstop} rig_ohm={rsrc} rig_farad={csens}

xsupply vdd bench_supply
vmid mid 0 {vexc/2}
vsp sp mid pwl(0 {vin/2} {tflip} {vin/2} {tflip+1u} {-vin/2})
vsn mid sn pwl(0 {vin/2} {tflip} {vin/2} {tflip+1u} {-vin/2})
rsp sp inp {rsrc/2}
rsn sn inn {rsrc/2}
csp inp 0 {csens}
csn inn 0 {csens}
vcalh vcalh_src 0 {vcalh}
rcalh vcalh_src vcalh 1k
ccalh vcalh 0 10n
vcall vcall_src 0 {vcall}
rcall vcall_src vcall 1k
ccall vcall 0 10n

xrig vdd inp inn vcalh vcall oap oan outp outn q1 fixed_code_rig params: code=64
coutp outp 0 2p
coutn outn 0 2p

.control
set wr_singlescale
set wr_vecnames

* NEAR, FAR AND CAPACITIVE RUNS
* The product of OA and the chop polarity is integrated on the simulator's own
* time points, so that whole-phase means need no resampling across the edges.
save v(oap) v(oan) v(outp) v(outn) v(q1) v(vdd) v(inp) v(inn) v(sp) v(sn) v(xrig.xccia.vgp) v(xrig.xccia.vgn)
tran 0.5u $&tstop
let oa = v(oap) - v(oan)
let out = v(outp) - v(outn)
let phase = 2 - (v(q1) gt 0.5*v(vdd))
let dem_integral = integ(-oa*(3 - 2*phase))
let bridge = v(inp) - v(inn)
let emf = v(sp) - v(sn)
let vg = v(xrig.xccia.vgp) - v(xrig.xccia.vgn)
wrdata rig_near.txt oa out phase dem_integral bridge emf vg
echo "near_ohm = $&rig_ohm"
echo "near_farad = $&rig_farad"

alterparam rsrc=10meg
reset
save v(oap) v(oan) v(outp) v(outn) v(q1) v(vdd) v(inp) v(inn) v(sp) v(sn) v(xrig.xccia.vgp) v(xrig.xccia.vgn)
tran 0.5u $&tstop
let oa = v(oap) - v(oan)
let out = v(outp) - v(outn)
let phase = 2 - (v(q1) gt 0.5*v(vdd))
let dem_integral = integ(-oa*(3 - 2*phase))
let bridge = v(inp) - v(inn)
let emf = v(sp) - v(sn)
let vg = v(xrig.xccia.vgp) - v(xrig.xccia.vgn)
wrdata rig_far.txt oa out phase dem_integral bridge emf vg
echo "far_ohm = $&rig_ohm"
echo "far_farad = $&rig_farad"

alterparam rsrc=5meg
alterparam csens=40p
alterparam tflip=1200u
alterparam tstop=2210u
reset
save v(oap) v(oan) v(outp) v(outn) v(q1) v(vdd) v(inp) v(inn) v(sp) v(sn) v(xrig.xccia.vgp) v(xrig.xccia.vgn)
tran 0.5u $&tstop
let oa = v(oap) - v(oan)
let out = v(outp) - v(outn)
let phase = 2 - (v(q1) gt 0.5*v(vdd))
let dem_integral = integ(-oa*(3 - 2*phase))
let bridge = v(inp) - v(inn)
let emf = v(sp) - v(sn)
let vg = v(xrig.xccia.vgp) - v(xrig.xccia.vgn)
wrdata rig_cap.txt oa out phase dem_integral bridge emf vg
echo "cap_ohm = $&rig_ohm"
echo "cap_farad = $&rig_farad"
.endc
.end
