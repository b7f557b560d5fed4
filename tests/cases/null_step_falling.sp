null step response, falling
* ---------------------------------------------------------------------------
* null_step_falling.sp    The ringing case with a negative step
* ---------------------------------------------------------------------------
* expect: overshoot_pct 50 0.5
* expect: null_gain 1.5 0.01

R1 a 0 1k
V1 a 0 1

.control
op
let step_periods = 12
let found = 12
compose step_means values (-5e-3) 2.5e-3 (-1.25e-3) 6.25e-4 (-3.125e-4) 1.5625e-4 (-7.8125e-5) 3.90625e-5 (-1.953125e-5) 9.765625e-6 (-4.8828125e-6) 2.44140625e-6
.include $ROOT/benches/measure/null_step.sp
.endc
.end
