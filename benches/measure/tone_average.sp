* ---------------------------------------------------------------------------
* tone_average.sp    Output averager and run length of tone benches
* ---------------------------------------------------------------------------

* run length in tone periods
* The tone source rests for the quiet periods, which are the reference
* without the tone.
.param tone_corner_ratio   = 25
.param tone_quiet_periods  = 4
.param tone_delay          = {tone_quiet_periods / ftone}
* Settling lasts at least 40 periods and 100 ns. The closed loop settles
* with a time constant near 15 ns, so a 2.4 GHz tone needs 240 periods.
.param tone_settle_periods = {max(40, ceil(ftone * 100n))}
.param tone_window_periods = 20
* 32 points a period gave the shift of 64 within 5 % at tt, for both
* supply-tone frequencies and the input tone (design notes, section 6).
.param tone_steps          = 32

.csparam tone_quiet_periods  = {tone_quiet_periods}

.csparam tone_freq           = {ftone}
.csparam tone_settle_periods = {tone_settle_periods}
.csparam tone_window_periods = {tone_window_periods}
.csparam tone_steps          = {tone_steps}

* two-pole RC averager of v(outp, outn)
* Both poles sit at ftone / tone_corner_ratio, so a step settles to 0.1 % in
* about 37 periods. The buffer keeps the second section off the first.
.param tone_avg_cap = {tone_corner_ratio / (6.283185307 * 1e3 * ftone)}

BAVGIN  avg_in  0       v = v(outp) - v(outn)
RAVG1   avg_in  avg_mid 1k
CAVG1   avg_mid 0       {tone_avg_cap}
BAVGBUF avg_buf 0       v = v(avg_mid)
RAVG2   avg_buf avg_out 1k
CAVG2   avg_out 0       {tone_avg_cap}
