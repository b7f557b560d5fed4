noise measurement with the transimpedance 3 dB down at 1 MHz
* ---------------------------------------------------------------------------
* noise_rolloff.sp    Feedback pole at 1 MHz, Zt 3 dB down
* ---------------------------------------------------------------------------
* expect: in_pa 1.8208 0.002

* unit differential input
IINP 0 iinp dc 0 ac 0.5
IINN 0 iinn dc 0 ac 0.5 180

* ideal inverting amplifiers, OUTN from IINP and OUTP from IINN
EAMPP outn 0 0 iinp 1e6
EAMPN outp 0 0 iinn 1e6
RFP   iinp outn 10k
RFN   iinn outp 10k

* feedback pole at 1 MHz
CFP iinp outn 15.9155p
CFN iinn outp 15.9155p

* lone resistors standing in for the kit ones
RPPD   ppd   0 10k
RHIGH  high  0 16k
RIDEAL ideal 0 10k
IPPD   0 ppd   dc 0 ac 1
IHIGH  0 high  dc 0 ac 1
IIDEAL 0 ideal dc 0 ac 1

.control
op
set op_plot = $curplot
let core_stage1_a = 44u
let core_stage1_b = 44u
let core_stage2_a = 63u
let core_stage2_b = 63u
.include $ROOT/benches/measure/core.sp

noise v(outp,outn) IINP lin 1 1meg 1meg
set amplifier_plot = $curplot
noise v(ppd) IPPD lin 1 1meg 1meg
let thermal = onoise_spectrum * inoise_spectrum
set rppd_plot = $curplot
noise v(high) IHIGH lin 1 1meg 1meg
let thermal = onoise_spectrum * inoise_spectrum
set rhigh_plot = $curplot
noise v(ideal) IIDEAL lin 1 1meg 1meg
let thermal = onoise_spectrum * inoise_spectrum
set ideal_plot = $curplot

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
