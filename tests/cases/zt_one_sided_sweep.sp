zt measure, a sweep without its negative half must give no figure
* expect: fail zt_err_pct
.include $ROOT/tests/cases/toy_tia.inc
.control
dc IMIR 0 50u 5u
.include $ROOT/benches/measure/zt.sp
.endc
.end
