altzin comparator offset and decision time
.include ../cir/altzin_comp.sp
.include clock.inc

* The first run steps the input across +-5 mV, one step per clock period.
* The second run puts 1 mV either side of the offset found, then +-1 V.
.param sweep=1 test=0 offset=0

* With the default trtol the solver takes nanosecond steps across the clock edges
* and was seen to flip the output latch of the comparator before CK had risen.
.option trtol=1

* SUPPLY
Vsupply vdd 0 {vdd}

* CLOCK
* The bench clock of the whole-circuit proof, straight into CK in place of the
* clock generator. Its edges carry breakpoints: with a plain 5 ns pulse one
* mismatch sample stopped with a time step too small at a clock edge while the
* inputs stood at +-0.5 V.
xclock ck bench_clock delay=25u

* INPUTS
* A ramp less a sawtooth gives 0.25 mV steps with 100 ns edges. The first period
* stays at -5 mV, so the decision that clears the power-up state of the latch is not used.
Vcm_p cm_p 0 {vdd*0+0.45}
Vramp_p ramp_p cm_p pwl(0 {-2.5m*sweep} 50u {-2.5m*sweep} 2.1m {2.5625m*sweep})
Vsaw_p saw_p ramp_p pwl(0 0 49.9u {-0.125m*sweep} 50u 0) td=50u r=0
Vtest_p source_p saw_p pwl(0 {test*(offset-1m)/2} 49.9u {test*(offset-1m)/2} 50u {test*(offset+1m)/2} 99.9u {test*(offset+1m)/2} 100u {test*(offset-1m)/2}
+ 149.9u {test*(offset-1m)/2} 150u {-0.5*test} 199.9u {-0.5*test} 200u {0.5*test} 249.9u {0.5*test} 250u {-0.5*test} 299.9u {-0.5*test} 300u {0.5*test})
Vcm_n cm_n 0 {vdd*0+0.45}
Vramp_n ramp_n cm_n pwl(0 {2.5m*sweep} 50u {2.5m*sweep} 2.1m {-2.5625m*sweep})
Vsaw_n saw_n ramp_n pwl(0 0 49.9u {0.125m*sweep} 50u 0) td=50u r=0
Vtest_n source_n saw_n pwl(0 {-test*(offset-1m)/2} 49.9u {-test*(offset-1m)/2} 50u {-test*(offset+1m)/2} 99.9u {-test*(offset+1m)/2} 100u {-test*(offset-1m)/2}
+ 149.9u {-test*(offset-1m)/2} 150u {0.5*test} 199.9u {0.5*test} 200u {-0.5*test} 249.9u {-0.5*test} 250u {0.5*test} 299.9u {0.5*test} 300u {-0.5*test})

* Demodulator switch and hold capacitor on each input
Rin_p source_p inp 50k
Cin_p inp 0 2p
Rin_n source_n inn 50k
Cin_n inn 0 2p

xdut vdd 0 inp inn ck dec altzin_comp

* LOGIC INPUT LOAD
xload_p dec_b dec vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xload_n dec_b dec 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.control
save v(vdd) v(ck) v(dec) v(source_p) v(source_n)

* OFFSET SWEEP
* Decision k is taken at 25 + 50k us and read 20 us later, on a 1 us grid.
* Steps are held to 0.2 us. After a 1 us step into a clock edge ngspice stopped
* with 'timestep too small' on some mismatch samples.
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

* DECISION TIME AND LARGE INPUTS
  let offset_v = 1e-3 * offset_mv
  alterparam sweep=0
  alterparam test=1
  alterparam offset=$&offset_v
  reset
  tran 1u 350u 0 0.2u
  let high = 0.9 * v(vdd)[0]
  let low = 0.1 * v(vdd)[0]
  let clock_rise = -1
  let dec_rise = -1
  let clock_fall = -1
  let dec_fall = -1
  meas tran clock_rise when v(ck)=$&low rise=2
  meas tran dec_rise when v(dec)=$&high rise=1 td=60u
  meas tran clock_fall when v(ck)=$&low rise=3
  meas tran dec_fall when v(dec)=$&low fall=1 td=110u
  let up = dec_rise - clock_rise
  let down = dec_fall - clock_fall
  if clock_rise > 0 & clock_fall > 0 & up > 0 & up < 20e-6 & down > 0 & down < 20e-6
    let t_decide_ns = 1e9 * up
    if down > up
      let t_decide_ns = 1e9 * down
    end
    echo "t_decide_ns = $&t_decide_ns"
  end
  linearize v(vdd) v(dec)
  let half = 0.5 * v(vdd)[0]
  let expected = 0 * vector(7)
  let expected[1] = 1
  let expected[4] = 1
  let expected[6] = 1
  let wrong_decisions = 0
  let k = 0
  while k < 7
    let now = 45 + 50 * k
    let decided = v(dec)[now] gt half
    if decided ne expected[$&k]
      let wrong_decisions = wrong_decisions + 1
    end
    let k = k + 1
  end
  echo "wrong_decisions = $&wrong_decisions"
end
.endc
.end
