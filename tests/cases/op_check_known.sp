operating-point check, known answer
* ---------------------------------------------------------------------------
* op_check_known.sp    Live cores, common mode 5 mV low
* ---------------------------------------------------------------------------
* expect: op_vcm_error_mv -5 0.001
* expect: core_stage1_a_ua 40 0.01
* expect: core_stage1_b_ua 44 0.01
* expect: core_stage2_a_ua 60 0.01
* expect: core_stage2_b_ua 62 0.01
* expect: after_check 1 0.001

* die supply, so the common-mode target is 0.55 x 3.3 = 1.815 V
VDIE vdd 0 3.3

* outputs
VOP outp 0 1.82
VON outn 0 1.80

* replica currents: one finger of four (stage 1), of two (stage 2), of 17
* (pull-downs)
IRS1A 0 rs1a 10u
IRS1B 0 rs1b 11u
IRS2A 0 rs2a 30u
IRS2B 0 rs2b 31u
IRPA  0 rpa  1.5u
IRPB  0 rpb  1.5u
VRS1A rs1a 0 0
VRS1B rs1b 0 0
VRS2A rs2a 0 0
VRS2B rs2b 0 0
VRPA  rpa  0 0
VRPB  rpb  0 0

.control
.include $ROOT/benches/measure/op_check.sp
echo "after_check = 1"
.endc
.end
