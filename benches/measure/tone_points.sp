* ---------------------------------------------------------------------------
* tone_points.sp    Tone start and time points of a chopped tone run
* ---------------------------------------------------------------------------
* In the chopped mode the null is acquired for six chop periods from the
* first EN edge, and Vod is averaged over two more before the tone starts. Two pulse trains, loaded
* only by a resistor, put eight breakpoints in each tone period from the
* tone's start on, so the run is stepped at the clock's resolution before
* the tone and at the tone's after it.

* A .param line inside .if holds whichever way the test goes, so the tone
* start is chosen by an expression.
.param tone_delay = {chop > 0.5 ? 2.3u : tone_quiet_periods / ftone}
.if (chop > 0.5)
VTONEBP1 tone_bp1 0 pulse(0 1 {tone_delay}                {0.25 / ftone} {0.25 / ftone} {0.25 / ftone} {1 / ftone})
VTONEBP2 tone_bp2 0 pulse(0 1 {tone_delay + 0.125 / ftone} {0.25 / ftone} {0.25 / ftone} {0.25 / ftone} {1 / ftone})
RTONEBP1 tone_bp1 0 1k
RTONEBP2 tone_bp2 0 1k
.endif
.csparam tone_delay = {tone_delay}
