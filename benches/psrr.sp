ramsense supply ripple rejection
* ---------------------------------------------------------------------------
* psrr.sp    Differential output over supply ripple at 1 MHz
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

* mode, continuous unless the row sets chop
.param   chop = 0
.csparam chop = {chop}

* Continuous: an AC run. Chopped: a transient with 100 mV of ripple from
* the start, whose 1 MHz components are read over two whole ripple periods
* once the null has settled.
.param   ripple_start = 1.8u
.csparam ripple_start = {ripple_start}
.if (chop > 0.5)
VSUP supply 0     dc {vdd} sin({vdd} 0.1 1meg)
.else
VSUP supply 0     dc {vdd} ac 1
.endif
IBS  0      ibias 10u
IINP 0      iinp  25u
IINN 0      iinn  -25u

.include $ROOT/benches/measure/nodeset.sp
.include $ROOT/benches/measure/core_replica.sp

.save i(vrs1a) i(vrs1b) i(vrs2a) i(vrs2b) i(vrpa) i(vrpb)
.save v(outp) v(outn) v(vdd)

.control
set ripple_freq = 1e6

if chop eq 0
  .include $ROOT/benches/measure/op_check.sp
  .include $ROOT/benches/measure/tone_ripple.sp
else
  let run_stop = ripple_start + 2u
  .include $ROOT/benches/measure/chop_run.sp
  .include $ROOT/benches/measure/op_start.sp
  .include $ROOT/benches/measure/ripple_fourier.sp
end
.endc
.end
