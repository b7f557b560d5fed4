start-up measurement with the common mode settling 30 mV high
* ---------------------------------------------------------------------------
* startup_wrong_target.sp    Common mode settles outside its band
* ---------------------------------------------------------------------------
* expect: settle_us 11 0.005

* supply ramp to 3.3 V, so the common-mode target is 1.815 V
VSUP supply 0 pwl(0 0 10u 3.3)

* outputs from a common-mode and a differential waveform
BCM cm   0 v = 1.845 - 0.5*exp(-max(time-9u, 0)/1u)
BOD od   0 v = 0
BOP outp 0 v = v(cm) + v(od)/2
BON outn 0 v = v(cm) - v(od)/2

* core branches
ICA 0 ca pwl(0 0 9u 0 9.5u 44u)
ICB 0 cb pwl(0 0 9u 0 9.5u 44u)
IDA 0 da pwl(0 0 9u 0 9.5u 63u)
IDB 0 db pwl(0 0 9u 0 9.5u 63u)
VCA ca 0 0
VCB cb 0 0
VDA da 0 0
VDB db 0 0

.control
tran 1n 20u 0 2n
let core_stage1_a  = i(vca)
let core_stage1_b  = i(vcb)
let core_stage2_a  = i(vda)
let core_stage2_b  = i(vdb)
let output_p       = v(outp)
let output_n       = v(outn)
let supply_voltage = v(supply)
let window_start   = 20u-1u
let window_stop    = 20u
.include $ROOT/benches/measure/core.sp
.include $ROOT/benches/measure/settle.sp
.endc
.end
