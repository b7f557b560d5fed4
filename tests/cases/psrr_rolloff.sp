ripple measurement, output pole at the ripple frequency
* ---------------------------------------------------------------------------
* psrr_rolloff.sp    Output pole at 1 MHz takes 3 dB
* ---------------------------------------------------------------------------
* expect: ripple_db -43.01 0.01

* board and die, 100 ohm die load
VSUP  supply 0      dc 3.3 ac 1
LCHK  supply board  10u
LPIN  board  pin    1n
RPIN  pin    vdd    0.2
RDIE  vdd    0      100

* Vod is 1 % of the die ripple through a pole at 1 MHz
BOUT  out  0    v = 0.01 * v(vdd)
ROUT  out  outp 1k
COUT  outp 0    159.155p
VOUTN outn 0    1.5

.control
set ripple_freq = 1e6

.include $ROOT/benches/measure/tone_ripple.sp
.endc
.end
