offset measurement on a positive offset
* ---------------------------------------------------------------------------
* offset_positive.sp    Positive offset, common mode 45 mV low
* ---------------------------------------------------------------------------
* expect: vos_mv 12.5 0.01
* expect: vcm_error_mv -45 0.01

* supply ramp to 3.3 V, so the common-mode target is 1.815 V
VSUP supply 0 pwl(0 0 1u 3.3)

* outputs, far apart until 3 us
VOP outp 0 pwl(0 0 1u 2.5 2u 1.2 3u 1.77625)
VON outn 0 pwl(0 0 1u 1.2 2u 2.5 3u 1.76375)

* stage-2 CMFB pull-downs and core branches
IPA 0 pa 25u
IPB 0 pb 26u
ICA 0 ca 44u
ICB 0 cb 44u
IDA 0 da 63u
IDB 0 db 63u
VPA pa 0 0
VPB pb 0 0
VCA ca 0 0
VCB cb 0 0
VDA da 0 0
VDB db 0 0

.control
tran 1n 5u 0 2n
let core_stage1_a   = i(vca)
let core_stage1_b   = i(vcb)
let core_stage2_a   = i(vda)
let core_stage2_b   = i(vdb)
let cmfb_pulldown_a = i(vpa)
let cmfb_pulldown_b = i(vpb)
let output_p        = v(outp)
let output_n        = v(outn)
let supply_voltage  = v(supply)
let window_start    = 4.8u
let window_stop     = 5u
.include $ROOT/benches/measure/core.sp
.include $ROOT/benches/measure/core_offset.sp
.endc
.end
