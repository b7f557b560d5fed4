ramsense input-referred current noise
* ---------------------------------------------------------------------------
* noise.sp    Input-referred differential current noise at 1 MHz
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

* ngspice has no noise analysis under KLU, so the solver is pinned.
.option sparse

* supply, bench current and a unit differential input
VSUP supply 0 {vdd}
IBS  0 ibias  10u
IINP 0 iinp   dc 0 ac 0.5
IINN 0 iinn   dc 0 ac 0.5 180

.include $ROOT/benches/measure/nodeset.sp
.include $ROOT/benches/measure/core_replica.sp

* lone resistors for the thermal noise check
XRPPD  ppd   0 0 rppd  w=4u l=38.35u b=0
XRHIGH high  0 0 rhigh w=1u l=11u
RIDEAL ideal 0   10k
IPPD   0 ppd   dc 0 ac 1
IHIGH  0 high  dc 0 ac 1
IIDEAL 0 ideal dc 0 ac 1

.control
.include $ROOT/benches/measure/op_check.sp
set op_plot = $curplot

* output noise
noise v(outp,outn) IINP lin 1 1meg 1meg
set amplifier_plot = $curplot

* thermal noise of the kit resistors
noise v(ppd) IPPD lin 1 1meg 1meg
let thermal = onoise_spectrum * inoise_spectrum
set rppd_plot = $curplot
noise v(high) IHIGH lin 1 1meg 1meg
let thermal = onoise_spectrum * inoise_spectrum
set rhigh_plot = $curplot
noise v(ideal) IIDEAL lin 1 1meg 1meg
let thermal = onoise_spectrum * inoise_spectrum
set ideal_plot = $curplot

* transimpedance for Idiff = 1 A
ac lin 1 1meg 1meg
let transimpedance    = v(outp) - v(outn)
let noise_output      = {$amplifier_plot}.onoise_spectrum
let thermal_rppd      = {$rppd_plot}.thermal
let thermal_rhigh     = {$rhigh_plot}.thermal
let thermal_reference = {$ideal_plot}.thermal
let core_ok           = {$op_plot}.core_ok
.include $ROOT/benches/measure/core_noise.sp
.endc
.end
