altzin DAC polarity at codes 0 and 127
.include fixed_code.inc

* Code 0 nulls -44.7 mV and code 127 nulls +44.7 mV of bridge offset, so a -40 mV
* bridge at code 0 and a +40 mV bridge at code 127 leave about +4.7 mV and
* -4.7 mV at the input. OUT must then be near +150 mV and -150 mV; a DAC that
* adds instead of subtracting would clip with the opposite signs. polarity_mv is
* the smaller of OUT at code 0 and minus OUT at code 127, positive when both
* signs are right.
.param voff=-40m dac_code=0

* The 10 us supply ramp is written in 0.25 us segments, each corner a breakpoint.
* While VDD is a few hundred millivolts the clock generator's gates pass through
* their thresholds, and a step that grows long there can fail down to the
* smallest step (typical at 1.58 us with one segment, slow_cold at 3.72 us with
* 0.5 us segments).
vdd vdd 0 pwl(0 0 0.25u {0.025*vdd} 0.5u {0.05*vdd} 0.75u {0.075*vdd} 1u {0.1*vdd} 1.25u {0.125*vdd} 1.5u {0.15*vdd} 1.75u {0.175*vdd} 2u {0.2*vdd}
+ 2.25u {0.225*vdd} 2.5u {0.25*vdd} 2.75u {0.275*vdd} 3u {0.3*vdd} 3.25u {0.325*vdd} 3.5u {0.35*vdd} 3.75u {0.375*vdd} 4u {0.4*vdd}
+ 4.25u {0.425*vdd} 4.5u {0.45*vdd} 4.75u {0.475*vdd} 5u {0.5*vdd} 5.25u {0.525*vdd} 5.5u {0.55*vdd} 5.75u {0.575*vdd} 6u {0.6*vdd}
+ 6.25u {0.625*vdd} 6.5u {0.65*vdd} 6.75u {0.675*vdd} 7u {0.7*vdd} 7.25u {0.725*vdd} 7.5u {0.75*vdd} 7.75u {0.775*vdd} 8u {0.8*vdd}
+ 8.25u {0.825*vdd} 8.5u {0.85*vdd} 8.75u {0.875*vdd} 9u {0.9*vdd} 9.25u {0.925*vdd} 9.5u {0.95*vdd} 9.75u {0.975*vdd} 10u {1*vdd})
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
