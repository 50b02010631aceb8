altzin bias start-up
.include ../cir/altzin_bias.sp
.include ../cir/altzin_ccia.sp

.param tramp=1e-6

* SUPPLY AND ENABLE
Vsupply supply 0 pwl(0 0 {tramp} {vdd})
Rsupply supply vdd 1
Vdut vdd vdd_dut 0
Ren vdd en 10k

xdut vdd_dut 0 en ib_ota ib_cmfb vcm rdy altzin_bias

* LOADS
* The bias drives the CCIA it serves, with the choppers in reset, the DAC parked
* and the demodulator holding, as after an enable; the 0 V sources read the
* currents that the bias sinks from the OTA's mirror diodes. RDY drives the
* enable gate of the clock generator, stood in for by an inverter.
Vota ib_ota_ccia ib_ota 0
Vcmfb ib_cmfb_ccia ib_cmfb 0
vexc exc 0 {vexc}
rtopp exc bp 500k
rbotp bp 0 500k
rtopn exc bn 500k
rbotn bn 0 500k
xccia vdd 0 bp bn vcall vcall ib_ota_ccia ib_cmfb_ccia vcm vdd 0 vdd 0 vdd 0 0 vdd 0 vdd vdd 0 vdd
+ 0 0 0 0 0 0 0 oap oan outp outn demp demn altzin_ccia
vcall vcall_src 0 {vcall}
rcall vcall_src vcall 1k
ccall vcall 0 10n
coutp outp 0 2p
coutn outn 0 2p
xload_rdyp rdy_out rdy vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xload_rdyn rdy_out rdy 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.tran 0.2u {tramp+1.2m}

.control
save v(vdd) v(vcm) v(rdy) i(vota) i(vcmfb) i(vdut)
run

* FINAL VALUES
let last = length(time) - 1
let vdd_end = v(vdd)[last]
let ota_end = i(vota)[last]
let ib_ota_na = 1e9 * ota_end
let ib_cmfb_na = 1e9 * i(vcmfb)[last]
let vcm_v = v(vcm)[last]
let idd_bias_ua = 1e6 * i(vdut)[last]
echo "ib_ota_na = $&ib_ota_na"
echo "ib_cmfb_na = $&ib_cmfb_na"
echo "vcm_v = $&vcm_v"
echo "idd_bias_ua = $&idd_bias_ua"

* SUPPLY AT 90 PERCENT
let v90 = 0.9 * vdd_end
let t_supply90 = -1
meas tran t_supply90 when v(vdd)=$&v90 rise=1

* IB_OTA SETTLED WITHIN 10 PERCENT
let error = abs(i(vota) - ota_end) / abs(ota_end)
let t_settled = -1
meas tran t_settled when error=0.1 cross=last
if t_supply90 > 0 & t_settled > 0 & ota_end > 125e-9
  let t_start_us = 1e6 * (t_settled - t_supply90)
  if t_start_us < 0
    let t_start_us = 0
  end
  echo "t_start_us = $&t_start_us"
end

* READY ABOVE 0.9 VDD
let rdy_margin = v(rdy) - 0.9 * v(vdd)
let t_ready = -1
meas tran t_ready when rdy_margin=0 rise=last
if t_supply90 > 0 & t_ready > 0 & rdy_margin[last] > 0
  let t_rdy_us = 1e6 * (t_ready - t_supply90)
  if t_rdy_us < 0
    let t_rdy_us = 0
  end
  echo "t_rdy_us = $&t_rdy_us"
end
.endc
.end
