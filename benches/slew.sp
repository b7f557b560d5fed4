ramsense slew symmetry
* ---------------------------------------------------------------------------
* slew.sp    Full-scale steps in both directions from the operating point
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

.param ifs=100u

* supply and bench current
VSUP supply 0 {vdd}
IBS  0 ibias  10u

* input: +100 uA, -100 uA from 1 us, +100 uA again from 4 us, 10 ns edges
IINP 0 iinp pwl(0 {ifs/2}  1u {ifs/2}  1.01u {-ifs/2} 4u {-ifs/2} 4.01u {ifs/2})
IINN 0 iinn pwl(0 {-ifs/2} 1u {-ifs/2} 1.01u {ifs/2}  4u {ifs/2}  4.01u {-ifs/2})

.include $ROOT/benches/measure/nodeset.sp
.include $ROOT/benches/measure/core_replica.sp

.save i(vrs1a) i(vrs1b) i(vrs2a) i(vrs2b) i(vrpa) i(vrpb)
.save v(outp) v(outn) v(vdd)

.control
.include $ROOT/benches/measure/op_check.sp

* The 1 ns step limit resolves the 20-80 % interval of a 10 ns edge.
tran 1n 7u 0 1n

* edges, as in the input sources above
let output_p    = v(outp)
let output_n    = v(outn)
let edge_first  = 1u
let edge_second = 4u
let edge_end    = 6.9u
.include $ROOT/benches/measure/settle_slew.sp
.endc
.end
