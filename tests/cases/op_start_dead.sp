operating point of a chopped transient, from its first point
* ---------------------------------------------------------------------------
* op_start_dead.sp    Stage-1 branch A at 16 uA, so no figure
* ---------------------------------------------------------------------------
* The replicas read one finger of four (stage 1) and of two (stage 2), so
* 10 uA and 30 uA stand for 40 uA and 60 uA. The outputs sit at 1.825 V
* against 0.55 x 3.3 V = 1.815 V.
* expect: op_vcm_error_mv 10 0.01
* expect: fail after_check

VDD  vdd  0 3.3
VOP  outp 0 1.825
VON  outn 0 1.825
IS1A 0 s1a 4u
IS1B 0 s1b 10u
IS2A 0 s2a 30u
IS2B 0 s2b 30u
VRS1A s1a 0 0
VRS1B s1b 0 0
VRS2A s2a 0 0
VRS2B s2b 0 0
IPA  0 pa 25u
IPB  0 pb 25u
VRPA pa 0 0
VRPB pb 0 0

.control
tran 1n 10n
.include $ROOT/benches/measure/op_start.sp
let after_check = 1
echo "after_check = $&after_check"
.endc
.end
