idle measurement on a known supply current
* ---------------------------------------------------------------------------
* idle_supply_mean.sp    Window mean of a known supply current
* ---------------------------------------------------------------------------
* expect: idd_ma 1.24975 0.002
* expect: core_stage1_a_ua 44 0.01
* expect: core_stage1_b_ua 45 0.01
* expect: core_stage2_a_ua 63 0.01
* expect: core_stage2_b_ua 64 0.01

* supply: 1 mA load, a 5 mA burst before the window, 0.5 mA more from 4.5 us
VSUP   supply 0 3.3
RLOAD  supply 0 3.3k
IBURST supply 0 pwl(0 0 1u 0 1.001u 5m 2u 5m 2.001u 0)
ISTEP  supply 0 pwl(0 0 4.5u 0 4.501u 0.5m)

* core branches, dead until 3 us
ICA 0 ca pwl(0 0 3u 0 3.1u 44u)
ICB 0 cb pwl(0 0 3u 0 3.1u 45u)
IDA 0 da pwl(0 0 3u 0 3.1u 63u)
IDB 0 db pwl(0 0 3u 0 3.1u 64u)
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
