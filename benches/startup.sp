ramsense start-up
* ---------------------------------------------------------------------------
* startup.sp    Settling after a supply ramp with zero input
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

* power-up ramp and bench current, zero input
VSUP supply 0 pwl(0 0 10u {vdd})
IBS  0 ibias  pwl(0 0 10u 10u)

.include $ROOT/benches/measure/core_replica.sp

* mode, continuous unless the row sets chop
.param   chop = 0
.csparam chop = {chop}

.save v(outp) v(outn) v(supply) i(vrs1a) i(vrs1b) i(vrs2a) i(vrs2b) i(vrpa) i(vrpb)

.control

* From a dead supply at -40 C the matrix holds conductances small enough to
* slow ngspice's default solver about twelvefold a factorisation (58 s
* against 4.6 s at tt for the first 1.5 us of a chopped run); KLU keeps it
* near 1.6 s with the same time points.
option klu

if chop eq 0

  * The 10 ns step limit bounds the error of the settling instant.
  tran 5n 25u 0 10n
  let window_start = 24u
  let window_stop  = 25u

else

  * The run ends 12 us after the supply reaches 90 %, so an amplifier that
  * never settles reports more than the 10 us limit, and one that settles
  * within it holds for the two microseconds that settle.sp asks.
  option reltol=1e-3
  tran 5n 21u 0 10n
  let window_start = 20u
  let window_stop  = 21u
  set settle_chopped

end

* probes
.include $ROOT/benches/measure/core_read.sp
let output_p       = v(outp)
let output_n       = v(outn)
let supply_voltage = v(supply)

* settling against absolute targets
.include $ROOT/benches/measure/core.sp
.include $ROOT/benches/measure/settle.sp
.endc
.end
