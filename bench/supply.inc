* The supply ramps from zero over 10 us in 0.25 us segments, through 1 ohm. Every
* PWL corner is a breakpoint, so the steps stay short while the logic gates and
* latches pass through their thresholds at a few hundred millivolts. With one
* 10 us segment, runs stopped with a time step too small at 1.5 to 4 us, and
* with 0.5 us segments one still did (design notes, clock path).
.subckt bench_supply VDD
vramp ramp 0 pwl(0 0
+ 0.25u {0.025*vdd}
+ 0.5u {0.05*vdd}
+ 0.75u {0.075*vdd}
+ 1u {0.1*vdd}
+ 1.25u {0.125*vdd}
+ 1.5u {0.15*vdd}
+ 1.75u {0.175*vdd}
+ 2u {0.2*vdd}
+ 2.25u {0.225*vdd}
+ 2.5u {0.25*vdd}
+ 2.75u {0.275*vdd}
+ 3u {0.3*vdd}
+ 3.25u {0.325*vdd}
+ 3.5u {0.35*vdd}
+ 3.75u {0.375*vdd}
+ 4u {0.4*vdd}
+ 4.25u {0.425*vdd}
+ 4.5u {0.45*vdd}
+ 4.75u {0.475*vdd}
+ 5u {0.5*vdd}
+ 5.25u {0.525*vdd}
+ 5.5u {0.55*vdd}
+ 5.75u {0.575*vdd}
+ 6u {0.6*vdd}
+ 6.25u {0.625*vdd}
+ 6.5u {0.65*vdd}
+ 6.75u {0.675*vdd}
+ 7u {0.7*vdd}
+ 7.25u {0.725*vdd}
+ 7.5u {0.75*vdd}
+ 7.75u {0.775*vdd}
+ 8u {0.8*vdd}
+ 8.25u {0.825*vdd}
+ 8.5u {0.85*vdd}
+ 8.75u {0.875*vdd}
+ 9u {0.9*vdd}
+ 9.25u {0.925*vdd}
+ 9.5u {0.95*vdd}
+ 9.75u {0.975*vdd}
+ 10u {1*vdd})
rsource ramp VDD 1
.ends bench_supply
