zt measure, compression at the negative end worse than at the positive end
* Ip = -50 uA: d = -727.27 * 10u, error 0.80 %
* Ip = +50 uA: d = 272.73 * 10u, error 0.30 %; no error between +-40 uA
* expect: zt_err_pct 0.80 0.01
* expect: full_range_err_pct 0.80 0.01
* expect: slope_err_pct 0 0.001
* expect: rown_kohm 10 0.0001
.include $ROOT/tests/cases/toy_tia.inc
.param gp=272.73 gn=727.27
.control
dc IMIR -50u 50u 5u
.include $ROOT/benches/measure/zt.sp
.endc
.end
