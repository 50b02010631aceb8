altzin clock generator, phases, park delay and supply current

.include ../cir/altzin_clkgen.sp
.include ../cir/altzin_dac.sp

* CHOPPER TRANSMISSION GATE STAND-IN
.subckt standin_tg G GB A B VB
xn A G B 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp A GB B VB sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends standin_tg

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrdy rdy 0 {vdd}

* CLK rises at every multiple of 50 us; chop edges are the multiples of 100 us.
vclk clks 0 pulse(0 {vdd} 50u 5n 5n 24.995u 50u)
rclk clks clk 1k

* Logic outputs follow their CLK edge by 3 ns, as through the bridges. CHOP rises at
* 100, 300, 500 ... us, TRK is high in the second half of every phase and falls
* with each CHOP edge, and RST falls at the 50 us edge of the fifth phase. From the
* sixth phase on, CMP strobes the comparator as in a search, from the falling
* edge 75 us into a phase to the next falling edge.
vchop chop_d 0 pulse(0 {vdd} 100.003u 1n 1n 99.999u 200u)
vtrk trk_d 0 pulse(0 {vdd} 150.003u 1n 1n 49.999u 100u)
vrst rst_d 0 pwl(0 {vdd} 450.003u {vdd} 450.004u 0)
vcmp cmp_d 0 pulse(0 {vdd} 575.003u 1n 1n 49.999u 100u)

xdut vdd 0 clk en rdy cmp_d chop_d trk_d rst_d clko eno ph1 ph1b ph2 ph2b q1 q1b q2 q2b trk trkb ckc rst rstb park altzin_clkgen

* LOADS
* Input chopper: four transmission gates on each phase pair
xtg1 ph1 ph1b inp xp vdd standin_tg
xtg2 ph1 ph1b inn xn vdd standin_tg
xtg3 ph1 ph1b inp xp vdd standin_tg
xtg4 ph1 ph1b inn xn vdd standin_tg
xtg5 ph2 ph2b inp xn vdd standin_tg
xtg6 ph2 ph2b inn xp vdd standin_tg
xtg7 ph2 ph2b inp xn vdd standin_tg
xtg8 ph2 ph2b inn xp vdd standin_tg
vinp inp 0 0.6
vinn inn 0 0.6
vxp xp 0 0.6
vxn xn 0 0.6
cph1 ph1 0 5f
cph1b ph1b 0 5f
cph2 ph2 0 5f
cph2b ph2b 0 5f

* Demodulator, comparator and feedback reset switches
cq1 q1 0 20f
cq1b q1b 0 20f
cq2 q2 0 20f
cq2b q2b 0 20f
ctrk trk 0 20f
ctrkb trkb 0 20f
cckc ckc 0 20f
crst rst 0 20f
crstb rstb 0 20f
cclko clko 0 5f
ceno eno 0 5f
cpark park 0 5f

* Offset DAC at code 85, on Q1 and PARK
vh href 0 {vcalh}
rh href vcalh 1k
ch vcalh 0 10n
vl lref 0 {vcall}
rl lref vcall 1k
cl vcall 0 10n
vgp vgp 0 0.45
vgn vgn 0 0.45
vd1 high 0 {vdd}
vd0 low 0 0
xdac vdd 0 vgp vgn vcalh vcall q1 park high low high low high low high altzin_dac

.control
save v(vdd) i(vdd) v(ph1) v(ph1b) v(ph2) v(ph2b) v(q1) v(q1b) v(q2) v(q2b) v(trk) v(trkb) v(rst) v(park) v(ckc)
tran 0.1u 910u
let vmid = v(vdd)[0]/2

* NON-OVERLAP AT BOTH CHOP EDGES
* CHOP rises at 500 us and falls at 600 us.
meas tran q2_fall when v(q2)=$&vmid fall=1 from=499.9u
meas tran q1_rise when v(q1)=$&vmid rise=1 from=499.9u
meas tran ph2_fall when v(ph2)=$&vmid fall=1 from=499.9u
meas tran ph1_rise when v(ph1)=$&vmid rise=1 from=499.9u
meas tran q1_fall when v(q1)=$&vmid fall=1 from=599.9u
meas tran q2_rise when v(q2)=$&vmid rise=1 from=599.9u
meas tran ph1_fall when v(ph1)=$&vmid fall=1 from=599.9u
meas tran ph2_rise when v(ph2)=$&vmid rise=1 from=599.9u
if length(q2_fall) > 0 and length(q1_rise) > 0 and length(ph2_fall) > 0 and length(ph1_rise) > 0 and length(q1_fall) > 0 and length(q2_rise) > 0 and length(ph1_fall) > 0 and length(ph2_rise) > 0
  let gaps = vector(4)
  let gaps[0] = q1_rise - q2_fall
  let gaps[1] = ph1_rise - ph2_fall
  let gaps[2] = q2_rise - q1_fall
  let gaps[3] = ph2_rise - ph1_fall
  let nonoverlap = vecmin(gaps)*1e9
  echo "nonoverlap_ns = $&nonoverlap"
end

* TRACK SWITCHES OPEN BEFORE THE CHOPPER TURNS
* From the later of TRK falling and TRKB rising to the first switch of the
* outgoing phase that moves, at both chop edges.
meas tran trk_open_a when v(trk)=$&vmid fall=1 from=499.9u
meas tran trkb_open_a when v(trkb)=$&vmid rise=1 from=499.9u
meas tran q2_break_a when v(q2)=$&vmid fall=1 from=499.9u
meas tran q2b_break_a when v(q2b)=$&vmid rise=1 from=499.9u
meas tran ph2_break_a when v(ph2)=$&vmid fall=1 from=499.9u
meas tran ph2b_break_a when v(ph2b)=$&vmid rise=1 from=499.9u
meas tran trk_open_b when v(trk)=$&vmid fall=1 from=599.9u
meas tran trkb_open_b when v(trkb)=$&vmid rise=1 from=599.9u
meas tran q1_break_b when v(q1)=$&vmid fall=1 from=599.9u
meas tran q1b_break_b when v(q1b)=$&vmid rise=1 from=599.9u
meas tran ph1_break_b when v(ph1)=$&vmid fall=1 from=599.9u
meas tran ph1b_break_b when v(ph1b)=$&vmid rise=1 from=599.9u
if length(trk_open_a) > 0 and length(trkb_open_a) > 0 and length(q2_break_a) > 0 and length(q2b_break_a) > 0 and length(ph2_break_a) > 0 and length(ph2b_break_a) > 0 and length(trk_open_b) > 0 and length(trkb_open_b) > 0 and length(q1_break_b) > 0 and length(q1b_break_b) > 0 and length(ph1_break_b) > 0 and length(ph1b_break_b) > 0
  let open_a = (trk_open_a + trkb_open_a + abs(trk_open_a - trkb_open_a))/2
  let open_b = (trk_open_b + trkb_open_b + abs(trk_open_b - trkb_open_b))/2
  let leads = vector(8)
  let leads[0] = q2_break_a - open_a
  let leads[1] = q2b_break_a - open_a
  let leads[2] = ph2_break_a - open_a
  let leads[3] = ph2b_break_a - open_a
  let leads[4] = q1_break_b - open_b
  let leads[5] = q1b_break_b - open_b
  let leads[6] = ph1_break_b - open_b
  let leads[7] = ph1b_break_b - open_b
  let track_lead = vecmin(leads)*1e9
  echo "track_lead_ns = $&track_lead"
end

* PARK AFTER RST
meas tran rst_fall when v(rst)=$&vmid fall=1 from=449.9u
meas tran park_fall when v(park)=$&vmid fall=1 from=449.9u
if length(rst_fall) > 0 and length(park_fall) > 0
  let park_delay = (park_fall - rst_fall)*1e9
  echo "park_delay_ns = $&park_delay"
end

* COMPARATOR CLOCK
* The first rise in each of two phases; a glitch at the 50 us edge would show as 50.
* CKC must stay high through the chop edge and fall on the next falling edge.
meas tran ckc_rise_a when v(ckc)=$&vmid rise=1 from=500u
meas tran ckc_rise_b when v(ckc)=$&vmid rise=1 from=600u
if length(ckc_rise_a) > 0 and length(ckc_rise_b) > 0
  let rises = vector(2)
  let rises[0] = ckc_rise_a - 500u
  let rises[1] = ckc_rise_b - 600u
  let ckc_rise = vecmin(rises)*1e6
  echo "ckc_rise_us = $&ckc_rise"
end
meas tran ckc_chop_min min v(ckc) from=599.9u to=600.5u
meas tran ckc_fall when v(ckc)=$&vmid fall=1 from=600u
if length(ckc_chop_min) > 0 and length(ckc_fall) > 0
  let ckc_chop_v = ckc_chop_min
  let ckc_reset = (ckc_fall - 600u)*1e6
  echo "ckc_chop_v = $&ckc_chop_v"
  echo "ckc_reset_us = $&ckc_reset"
end

* SUPPLY CURRENT
* Eight whole CLK periods after reset, with the DAC bit drivers
meas tran idd_avg avg i(vdd) from=500u to=900u
if length(idd_avg) > 0
  let idd = -idd_avg*1e9
  echo "idd_na = $&idd"
end
.endc

.end
