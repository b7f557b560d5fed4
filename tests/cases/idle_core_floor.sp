idle measurement with every core just above half its design current
* ---------------------------------------------------------------------------
* idle_core_floor.sp    Cores just above their half-current floors
* ---------------------------------------------------------------------------
* expect: idd_ma 1.0 0.002
* expect: core_stage1_a_ua 21 0.01
* expect: core_stage2_b_ua 31 0.01

* supply: 1 mA load
VSUP  supply 0 3.3
RLOAD supply 0 3.3k

* core branches
ICA 0 ca 21u
ICB 0 cb 21u
IDA 0 da 31u
IDB 0 db 31u
VCA ca 0 0
VCB cb 0 0
VDA da 0 0
VDB db 0 0

.control
tran 1n 5u 0 1n
let core_stage1_a  = i(vca)
let core_stage1_b  = i(vcb)
let core_stage2_a  = i(vda)
let core_stage2_b  = i(vdb)
let supply_current = -i(vsup)
let window_start   = 4u
let window_stop    = 5u
.include $ROOT/benches/measure/core.sp
.include $ROOT/benches/measure/core_supply.sp
.endc
.end
