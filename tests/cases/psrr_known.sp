ripple measurement, known ratio to the die node
* ---------------------------------------------------------------------------
* psrr_known.sp    Vod of 1 % of the die-node ripple
* ---------------------------------------------------------------------------
* expect: ripple_db -40 0.01

* board and die, 100 ohm die load
VSUP  supply 0      dc 3.3 ac 1
LCHK  supply board  10u
LPIN  board  pin    1n
RPIN  pin    vdd    0.2
RDIE  vdd    0      100

* The choke leaves 0.85 of the source ripple at vdd, so a ratio taken
* against the source would read -41.4 dB.
BOUTP outp 0 v = 1.5 + 0.005 * v(vdd)
BOUTN outn 0 v = 1.5 - 0.005 * v(vdd)

.control
set ripple_freq = 1e6

.include $ROOT/benches/measure/tone_ripple.sp
.endc
.end
