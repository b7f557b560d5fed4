ramsense tran full-scale step
* ---------------------------------------------------------------------------
* tran.sp    Power-up at +100 uA, then a step to -100 uA
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/tran_stimulus.sp
.end
