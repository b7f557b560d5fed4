zt measure, a linear virtual-ground error
* d = 90.909 * Ip, so Zt = rtrue - 0.55 * 90.909 and every point is 0.50 % low
* expect: zt_err_pct 0.50 0.01
* expect: slope_err_pct 0.50 0.01
* expect: zt_kohm 9.95 0.001
.include $ROOT/tests/cases/toy_tia.inc
.param slope=90.909
.control
dc IMIR -50u 50u 5u
.include $ROOT/benches/measure/zt.sp
.endc
.end
