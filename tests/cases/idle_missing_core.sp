idle measurement with a core probe missing
* ---------------------------------------------------------------------------
* idle_missing_core.sp    Stage-2 branch A never assigned
* ---------------------------------------------------------------------------
* expect: fail idd_ma

* supply: 1 mA load
VSUP  supply 0 3.3
RLOAD supply 0 3.3k

* core branches
ICA 0 ca 44u
ICB 0 cb 44u
IDA 0 da 63u
IDB 0 db 63u
VCA ca 0 0
VCB cb 0 0
VDA da 0 0
VDB db 0 0

.control
tran 1n 5u 0 1n
let core_stage1_a  = i(vca)
let core_stage1_b  = i(vcb)
let core_stage2_b  = i(vdb)
let supply_current = -i(vsup)
let window_start   = 4u
let window_stop    = 5u
.include $ROOT/benches/measure/core.sp
.include $ROOT/benches/measure/core_supply.sp
.endc
.end
