altzin proof with a plain PULSE clock, single-segment EN edges and the default charge floor
.include ../cir/altzin.sp
.include ../bench/supply.inc
.include ../bench/proof_run.inc
.include pulse_clock.inc

* ngspice's default charge floor of the truncation error, in place of the
* proof's ten times looser one
.option chgtol=1e-14
.end
