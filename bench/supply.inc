* The supply ramps from zero over 10 us in 0.5 us segments, through 1 ohm. Every
* PWL corner is a breakpoint, so the steps stay short while the gates, latches
* and the bias start-up come up in weak inversion; with one 10 us segment, runs
* at slow_cold stopped with a time step too small at 3 to 4 us.
.subckt bench_supply VDD
vramp ramp 0 pwl(0 0
+ 0.5u {0.05*vdd}
+ 1u {0.1*vdd}
+ 1.5u {0.15*vdd}
+ 2u {0.2*vdd}
+ 2.5u {0.25*vdd}
+ 3u {0.3*vdd}
+ 3.5u {0.35*vdd}
+ 4u {0.4*vdd}
+ 4.5u {0.45*vdd}
+ 5u {0.5*vdd}
+ 5.5u {0.55*vdd}
+ 6u {0.6*vdd}
+ 6.5u {0.65*vdd}
+ 7u {0.7*vdd}
+ 7.5u {0.75*vdd}
+ 8u {0.8*vdd}
+ 8.5u {0.85*vdd}
+ 9u {0.9*vdd}
+ 9.5u {0.95*vdd}
+ 10u {1*vdd})
rsource ramp VDD 1
.ends bench_supply
