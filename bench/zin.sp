altzin input impedance from the outputs with 0 and 10 Mohm differential source
.include fixed_code.inc
.include supply.inc

* The supply ramps up from zero, so that the run starts from a trivial operating
* point. A differential source of +10 mV, then -10 mV, around the bridge midpoint. Its
* resistance is 1 ohm in the first run and 10 Mohm in the second. The output is
* OA times the chop polarity, averaged over whole phases with their settling, so
* that the charge drawn at each chop edge is counted; the demodulated OUT would
* skip the first half of each phase. The +-10 mV difference cancels the chopper's
* own charge-injection current.
.option klu
.param rsrc=1 vin=10m

xsupply vdd bench_supply
vmid mid 0 {vexc/2}
vsp sp mid pwl(0 {vin/2} 850u {vin/2} 851u {-vin/2})
vsn mid sn pwl(0 {vin/2} 850u {vin/2} 851u {-vin/2})
rsp sp inp {rsrc/2}
rsn sn inn {rsrc/2}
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
save v(oap) v(oan) v(q1) v(vdd) v(outp) v(outn)
tran 0.5u 1450u
let dem = (v(oan) - v(oap))*(2*(v(q1) gt 0.5*v(vdd)) - 1)
meas tran up_near avg dem from=450u to=850u
meas tran down_near avg dem from=1050u to=1450u
let held = v(outp) - v(outn)
meas tran held_up_near avg held from=450u to=850u
meas tran held_down_near avg held from=1050u to=1450u

alterparam rsrc=10meg
reset
save v(oap) v(oan) v(q1) v(vdd) v(outp) v(outn)
tran 0.5u 1450u
let dem = (v(oan) - v(oap))*(2*(v(q1) gt 0.5*v(vdd)) - 1)
meas tran up_far avg dem from=450u to=850u
meas tran down_far avg dem from=1050u to=1450u
let held = v(outp) - v(outn)
meas tran held_up_far avg held from=450u to=850u
meas tran held_down_far avg held from=1050u to=1450u

let swing_near = tran1.up_near - tran1.down_near
let swing_far = up_far - down_far
let zin_mohm = 10*swing_far/(swing_near - swing_far)
let gain_near = swing_near/20m
let held_near = tran1.held_up_near - tran1.held_down_near
let held_far = held_up_far - held_down_far
let zin_held_mohm = 10*held_far/(held_near - held_far)
print gain_near zin_mohm zin_held_mohm
.endc
.end
