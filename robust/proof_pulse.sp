altzin proof with a plain PULSE clock and single-segment EN edges
.include ../cir/altzin.sp
.include ../bench/supply.inc
.include ../bench/proof_run.inc
.include pulse_clock.inc
.end
