ramsense ac closed-loop bandwidth
* ---------------------------------------------------------------------------
* ac.sp    Closed-loop transimpedance against frequency
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

* supply, bench current and a differential input at 50 uA
VSUP supply 0 {vdd}
IBS  0 ibias  10u
IINP 0 iinp   dc 25u  ac 0.5
IINN 0 iinn   dc -25u ac -0.5

.include $ROOT/benches/measure/nodeset.sp
.include $ROOT/benches/measure/core_replica.sp

.save v(vdd) i(vrs1a) i(vrs1b) i(vrs2a) i(vrs2b) i(vrpa) i(vrpb)
.save v(outp) v(outn)

.control
.include $ROOT/benches/measure/op_check.sp

ac dec 50 1k 1g

* transimpedance in ohm, normalized at 10 kHz
let zt = v(outp) - v(outn)
let zt_db = db(zt)
meas ac zt_lf find zt_db at=10k
let drop = zt_db - zt_lf
meas ac bw when drop=-3 fall=1
meas ac peak_db max drop
let bw_mhz = bw / 1e6
let zt_kohm = 10^(zt_lf/20) / 1e3
echo "zt_kohm = $&zt_kohm"
echo "bw_mhz = $&bw_mhz"
.endc
.end
