* ---------------------------------------------------------------------------
* tone_points.sp    Tone start and time points of a chopped tone run
* ---------------------------------------------------------------------------
* In the chopped mode the null is acquired for six chop periods from the
* first EN edge, and Vod is averaged over two more before the tone starts. A
* pulse train, loaded only by a resistor, puts four breakpoints in each tone
* period from the tone's start on, so the run is stepped at the clock's
* resolution before the tone and at the tone's after it. Four gave the same
* shift as 64 points a period within 2 uV at tt on the merged-finger
* netlists (design notes, section 7.1).

* A .param line inside .if holds whichever way the test goes, so the tone
* start is chosen by an expression.
.param tone_delay = {chop > 0.5 ? 2.3u : tone_quiet_periods / ftone}
.if (chop > 0.5)
VTONEBP1 tone_bp1 0 pulse(0 1 {tone_delay}                {0.25 / ftone} {0.25 / ftone} {0.25 / ftone} {1 / ftone})
RTONEBP1 tone_bp1 0 1k
.endif
.csparam tone_delay = {tone_delay}
