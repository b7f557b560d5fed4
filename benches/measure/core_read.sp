* ---------------------------------------------------------------------------
* core_read.sp    Core and pull-down currents from the replicas
* ---------------------------------------------------------------------------

let core_stage1_a   = 4 * i(vrs1a)
let core_stage1_b   = 4 * i(vrs1b)
let core_stage2_a   = 2 * i(vrs2a)
let core_stage2_b   = 2 * i(vrs2b)
let cmfb_pulldown_a = 17 * i(vrpa)
let cmfb_pulldown_b = 17 * i(vrpb)
