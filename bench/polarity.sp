altzin DAC polarity at codes 0 and 127
.include fixed_code.inc
.include supply.inc

* Code 0 nulls -44.7 mV and code 127 nulls +44.7 mV of bridge offset, so a -40 mV
* bridge at code 0 and a +40 mV bridge at code 127 leave about +4.7 mV and
* -4.7 mV at the input. OUT must then be near +150 mV and -150 mV; a DAC that
* adds instead of subtracting would clip with the opposite signs. polarity_mv is
* the smaller of OUT at code 0 and minus OUT at code 127, positive when both
* signs are right.
.param voff=-40m dac_code=0

xsupply vdd bench_supply
vexc exc 0 {vexc}
rtopp exc bp 500k
rbotp bp 0 500k
rtopn exc bn 500k
rbotn bn 0 500k
vemfp inp bp {voff/2}
vemfn bn inn {voff/2}
vcalh vcalh_src 0 {vcalh}
rcalh vcalh_src vcalh 1k
ccalh vcalh 0 10n
vcall vcall_src 0 {vcall}
rcall vcall_src vcall 1k
ccall vcall 0 10n

xrig vdd inp inn vcalh vcall oap oan outp outn q1 fixed_code_rig params: code={dac_code}
coutp outp 0 2p
coutn outn 0 2p

.control
save v(outp) v(outn)
tran 2u 850u
let out = v(outp) - v(outn)
meas tran code0_out avg out from=450u to=850u

alterparam voff=40m
alterparam dac_code=127
reset
save v(outp) v(outn)
tran 2u 850u
let out = v(outp) - v(outn)
meas tran code127_out avg out from=450u to=850u

let out_code0_mv = tran1.code0_out*1e3
let out_code127_mv = code127_out*1e3
let polarity_mv = out_code0_mv
if -out_code127_mv < polarity_mv
  let polarity_mv = -out_code127_mv
end
print out_code0_mv out_code127_mv polarity_mv
.endc
.end
