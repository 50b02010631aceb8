altzin offset DAC, charge per chop edge
* Sign convention: Q(VGP) is the charge that the DAC pushes into the VGP bench source,
* positive when the VGP top plates would rise. The printed figures are
* Q = Q(VGP) - Q(VGN) at a rising PH1 edge, so code c gives about 2 (127 - 2c) C_u (vcalh - vcall),
* positive at code 0 and negative at code 127.

.include ../cir/altzin_dac.sp

* CLKGEN DRIVER STAND-IN
.subckt standin_buffer VDD VSS A Y
xn1 m A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp1 m A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2 Y m VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp2 Y m VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends standin_buffer

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vh href 0 {vcalh}
rh href vcalh 1k
ch vcalh 0 10n
vl lref 0 {vcall}
rl lref vcall 1k
cl vcall 0 10n

* VIRTUAL GROUNDS
* An F element copies each source current onto 1 pF, so v(qgp) and v(qgn) read the
* delivered charge in pC. The simulator integrates that capacitor with the same formula
* as the array, which keeps the charge exact; a .meas integral of the current erred by
* several percent.
vgp vgp 0 0.45
vgn vgn 0 0.45
fgp 0 qgp vgp 1
cqgp qgp 0 1p
rqgp qgp 0 1t
fgn 0 qgn vgn 1
cqgn qgn 0 1p
rqgn qgn 0 1t

* PHASE AND PARK
* PH1 rises at 100, 300, 500 and 700 us. PARK falls at 150 us, so the first edge is parked.
vph1 ph1s 0 pulse(0 {vdd} 100u 1n 1n 100u 200u)
xph1 vdd 0 ph1s ph1 standin_buffer
vpark parks 0 pwl(0 {vdd} 150u {vdd} 150.001u 0)
xpark vdd 0 parks park standin_buffer

* CODES
* Code 0 until 400 us, 64 until 600 us, then 127. Each change follows a falling PH1 edge
* by 3 ns, as from the logic, so the code is steady at the rising edge that is measured.
vd6 d6 0 pwl(0 0 400.003u 0 400.004u {vdd})
vd5 d5 0 pwl(0 0 600.003u 0 600.004u {vdd})
vd4 d4 0 pwl(0 0 600.003u 0 600.004u {vdd})
vd3 d3 0 pwl(0 0 600.003u 0 600.004u {vdd})
vd2 d2 0 pwl(0 0 600.003u 0 600.004u {vdd})
vd1 d1 0 pwl(0 0 600.003u 0 600.004u {vdd})
vd0 d0 0 pwl(0 0 600.003u 0 600.004u {vdd})

xdut vdd 0 vgp vgn vcalh vcall ph1 park d6 d5 d4 d3 d2 d1 d0 altzin_dac

.control
save v(vdd) v(qgp) v(qgn) v(vcalh) v(xdut.p6) v(xdut.select_b) v(xdut.xlb.low)
tran 20n 710u

* CHARGE AT THE RISING PH1 EDGES
meas tran qp_park_a find v(qgp) at=99.9u
meas tran qp_park_b find v(qgp) at=102u
meas tran qn_park_a find v(qgn) at=99.9u
meas tran qn_park_b find v(qgn) at=102u
meas tran qp0_a find v(qgp) at=299.9u
meas tran qp0_b find v(qgp) at=302u
meas tran qn0_a find v(qgn) at=299.9u
meas tran qn0_b find v(qgn) at=302u
meas tran qp64_a find v(qgp) at=499.9u
meas tran qp64_b find v(qgp) at=502u
meas tran qn64_a find v(qgn) at=499.9u
meas tran qn64_b find v(qgn) at=502u
meas tran qp127_a find v(qgp) at=699.9u
meas tran qp127_b find v(qgp) at=702u
meas tran qn127_a find v(qgn) at=699.9u
meas tran qn127_b find v(qgn) at=702u

if length(qp0_a) > 0 and length(qp0_b) > 0 and length(qn0_a) > 0 and length(qn0_b) > 0
  let q0 = (qp0_b - qp0_a - qn0_b + qn0_a)*1e3
  echo "dac_q0_fc = $&q0"
end
if length(qp64_a) > 0 and length(qp64_b) > 0 and length(qn64_a) > 0 and length(qn64_b) > 0
  let q64 = (qp64_b - qp64_a - qn64_b + qn64_a)*1e3
  echo "dac_q64_fc = $&q64"
end
if length(qp127_a) > 0 and length(qp127_b) > 0 and length(qn127_a) > 0 and length(qn127_b) > 0
  let q127 = (qp127_b - qp127_a - qn127_b + qn127_a)*1e3
  echo "dac_q127_fc = $&q127"
end
if length(q0) > 0 and length(q127) > 0
  let lsb = (q127 - q0)/127
  echo "lsb_fc = $&lsb"
end
if length(qp_park_a) > 0 and length(qp_park_b) > 0 and length(qn_park_a) > 0 and length(qn_park_b) > 0
  let qpark = (qp_park_b - qp_park_a - qn_park_b + qn_park_a)*1e3
  echo "q_park_fc = $&qpark"
end

* MSB PLATE SETTLING AND SWITCH OVERLAP
* At the code-0 edge the MSB VGP plate follows line B from vcall to vcalh; a negative
* bbm_ns is the time both of its switches conduct.
let vmid = v(vdd)[0]/2
meas tran t_low_off when v(xdut.xlb.low)=$&vmid fall=1 from=299.9u
meas tran t_high_on when v(xdut.select_b)=$&vmid rise=1 from=299.9u
if length(t_low_off) > 0 and length(t_high_on) > 0
  let bbm = (t_high_on - t_low_off)*1e9
  echo "bbm_ns = $&bbm"
end
let plate_error = v(xdut.p6) - v(vcalh)
meas tran t_settle when plate_error=-0.15m rise=1 from=299.9u
if length(t_settle) > 0
  let settle = (t_settle - 300u)*1e9
  echo "settle_ns = $&settle"
end
.endc

.end
