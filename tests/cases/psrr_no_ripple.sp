ripple measurement, supply without an AC source
* ---------------------------------------------------------------------------
* psrr_no_ripple.sp    No ripple on the supply
* ---------------------------------------------------------------------------
* expect: fail ripple_db

* board and die, DC supply only
VSUP  supply 0      3.3
LCHK  supply board  10u
LPIN  board  pin    1n
RPIN  pin    vdd    0.2
RDIE  vdd    0      100

BOUTP outp 0 v = 1.5 + 0.005 * v(vdd)
BOUTN outn 0 v = 1.5 - 0.005 * v(vdd)

.control
set ripple_freq = 1e6

.include $ROOT/benches/measure/tone_ripple.sp
.endc
.end
