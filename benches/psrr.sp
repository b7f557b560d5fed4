ramsense supply ripple rejection
* ---------------------------------------------------------------------------
* psrr.sp    Differential output over supply ripple at 1 MHz
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

* supply with the ripple, bench current and input
VSUP supply 0     dc {vdd} ac 1
IBS  0      ibias 10u
IINP 0      iinp  25u
IINN 0      iinn  -25u

.save v(outp) v(outn) v(vdd)

.control
set ripple_freq = 1e6

.include $ROOT/benches/measure/tone_ripple.sp
.endc
.end
