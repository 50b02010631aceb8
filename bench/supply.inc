* The supply ramps from zero over 10 us in 0.1 us segments, through 1 ohm. Every
* PWL corner is a breakpoint, so the steps stay short while the logic gates and
* latches pass through their thresholds at a few hundred millivolts. Coarser
* segments let runs stop with a time step too small between 1.5 and 4 us
* (design notes, clock path).
.subckt bench_supply VDD
vramp ramp 0 pwl(0 0
+ 0.1u {0.01*vdd} 0.2u {0.02*vdd} 0.3u {0.03*vdd} 0.4u {0.04*vdd} 0.5u {0.05*vdd} 0.6u {0.06*vdd} 0.7u {0.07*vdd} 0.8u {0.08*vdd} 0.9u {0.09*vdd} 1u {0.1*vdd}
+ 1.1u {0.11*vdd} 1.2u {0.12*vdd} 1.3u {0.13*vdd} 1.4u {0.14*vdd} 1.5u {0.15*vdd} 1.6u {0.16*vdd} 1.7u {0.17*vdd} 1.8u {0.18*vdd} 1.9u {0.19*vdd} 2u {0.2*vdd}
+ 2.1u {0.21*vdd} 2.2u {0.22*vdd} 2.3u {0.23*vdd} 2.4u {0.24*vdd} 2.5u {0.25*vdd} 2.6u {0.26*vdd} 2.7u {0.27*vdd} 2.8u {0.28*vdd} 2.9u {0.29*vdd} 3u {0.3*vdd}
+ 3.1u {0.31*vdd} 3.2u {0.32*vdd} 3.3u {0.33*vdd} 3.4u {0.34*vdd} 3.5u {0.35*vdd} 3.6u {0.36*vdd} 3.7u {0.37*vdd} 3.8u {0.38*vdd} 3.9u {0.39*vdd} 4u {0.4*vdd}
+ 4.1u {0.41*vdd} 4.2u {0.42*vdd} 4.3u {0.43*vdd} 4.4u {0.44*vdd} 4.5u {0.45*vdd} 4.6u {0.46*vdd} 4.7u {0.47*vdd} 4.8u {0.48*vdd} 4.9u {0.49*vdd} 5u {0.5*vdd}
+ 5.1u {0.51*vdd} 5.2u {0.52*vdd} 5.3u {0.53*vdd} 5.4u {0.54*vdd} 5.5u {0.55*vdd} 5.6u {0.56*vdd} 5.7u {0.57*vdd} 5.8u {0.58*vdd} 5.9u {0.59*vdd} 6u {0.6*vdd}
+ 6.1u {0.61*vdd} 6.2u {0.62*vdd} 6.3u {0.63*vdd} 6.4u {0.64*vdd} 6.5u {0.65*vdd} 6.6u {0.66*vdd} 6.7u {0.67*vdd} 6.8u {0.68*vdd} 6.9u {0.69*vdd} 7u {0.7*vdd}
+ 7.1u {0.71*vdd} 7.2u {0.72*vdd} 7.3u {0.73*vdd} 7.4u {0.74*vdd} 7.5u {0.75*vdd} 7.6u {0.76*vdd} 7.7u {0.77*vdd} 7.8u {0.78*vdd} 7.9u {0.79*vdd} 8u {0.8*vdd}
+ 8.1u {0.81*vdd} 8.2u {0.82*vdd} 8.3u {0.83*vdd} 8.4u {0.84*vdd} 8.5u {0.85*vdd} 8.6u {0.86*vdd} 8.7u {0.87*vdd} 8.8u {0.88*vdd} 8.9u {0.89*vdd} 9u {0.9*vdd}
+ 9.1u {0.91*vdd} 9.2u {0.92*vdd} 9.3u {0.93*vdd} 9.4u {0.94*vdd} 9.5u {0.95*vdd} 9.6u {0.96*vdd} 9.7u {0.97*vdd} 9.8u {0.98*vdd} 9.9u {0.99*vdd} 10u {1*vdd})
rsource ramp VDD 1
.ends bench_supply
