altzin comparator offset for the real-number model
.include ../cir/altzin_comp.sp
.include clock.inc

* The comparator bench's offset sweep over half its range: the differential
* input steps from -5 mV to +5 mV by 0.25 mV, one step per clock period, and the
* offset is the input at which DEC turns high, less half a step. The first
* period is not used, as its decision clears the latch's power-up state.
.option trtol=1

vsupply vdd 0 {vdd}
xclock ck bench_clock delay=25u

* INPUTS
* A ramp less a sawtooth gives 0.125 mV steps a side with 100 ns edges.
vcm_p cm_p 0 {vdd*0+0.45}
vramp_p ramp_p cm_p pwl(0 -2.5m 50u -2.5m 2.1m 2.625m)
vsaw_p source_p ramp_p pwl(0 0 49.9u -0.125m 50u 0) td=50u r=0
vcm_n cm_n 0 {vdd*0+0.45}
vramp_n ramp_n cm_n pwl(0 2.5m 50u 2.5m 2.1m -2.625m)
vsaw_n source_n ramp_n pwl(0 0 49.9u 0.125m 50u 0) td=50u r=0

* Demodulator switch and hold capacitor on each input
rin_p source_p inp 50k
cin_p inp 0 2p
rin_n source_n inn 50k
cin_n inn 0 2p

xdut vdd 0 inp inn ck dec altzin_comp

* LOGIC INPUT LOAD
xload_p dec_b dec vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xload_n dec_b dec 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.control
save v(vdd) v(dec) v(source_p) v(source_n)

* Decision k is taken at 25 + 50k us and read 20 us later, on a 1 us grid.
* Steps are held to 0.2 us, as in the comparator bench.
tran 1u 2.1m 0 0.2u
linearize v(vdd) v(dec) v(source_p) v(source_n)
let half = 0.5 * v(vdd)[0]
let k = 2
let switch = 0
while k < 42
  let now = 45 + 50 * k
  let before = now - 50
  if v(dec)[now] > half & v(dec)[before] < half
    let switch = k
  end
  let k = k + 1
end
let low_end = v(dec)[95]
let high_end = v(dec)[2095]
if switch > 0 & low_end < half & high_end > half
  let settled = 20 + 50 * switch
  let offset_mv = 1e3 * (v(source_p)[settled] - v(source_n)[settled]) - 0.125
  echo "offset_mv = $&offset_mv"
end
.endc
.end
