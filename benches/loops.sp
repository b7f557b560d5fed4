ramsense loop stability
* ---------------------------------------------------------------------------
* loops.sp    Phase margins of the differential and both CMFB loops
* ---------------------------------------------------------------------------

* The top level is rebuilt here from its blocks, because the break sources
* must sit in wires that are internal to ramsense and ramsense_amp. Keep it
* in step with ramsense.spice and ramsense_amp.spice. The wrappers keep the
* instance names of the fixture (XDUT, XAMP), so the starting guesses and the
* core replicas find the same nets as in every other bench.

.include $ROOT/cells/ramsense_null_loop.spice
.include $ROOT/benches/board.sp
.include $ROOT/benches/logic.sp

* ---------------------------------------------------------------------------
* Amplifier with its loops broken
* ---------------------------------------------------------------------------

* Each CMC wire leaves the amplifier twice, on the CMFB side (CMCn) and on
* the stage side (CMCn_LOAD).
.subckt loops_amp VDD VSS INP INN OUTP OUTN PB NB VCM1 VOCM MIDP MIDN CMC1 CMC1_LOAD CMC2 CMC2_LOAD
XS1 VDD VSS INP INN MIDP MIDN PB NB CMC1_LOAD  ramsense_stage1
XC1 VDD VSS MIDP MIDN VCM1 NB CMC1             ramsense_cmfb1
XS2 VDD VSS MIDP MIDN OUTP OUTN PB NB CMC2_LOAD ramsense_stage2
XC2 VDD VSS OUTP OUTN VOCM NB CMC2             ramsense_cmfb2
.ends loops_amp

* The outputs leave the top level twice, at the amplifier (OUTP, OUTN) and
* at the feedback network (OUTP_LOAD, OUTN_LOAD).
.subckt loops_top VDD VSS IINP IINN OUTP OUTN OUTP_LOAD OUTN_LOAD IBIAS CMC1 CMC1_LOAD CMC2 CMC2_LOAD
+ VDDD PHA PHB DMA DMB SMP EN
XAMP  VDD VSS IINP IINN OUTP OUTN PB NB VCM1 VOCM MIDP MIDN CMC1 CMC1_LOAD CMC2 CMC2_LOAD loops_amp
XFB   IINP IINN OUTP_LOAD OUTN_LOAD VSS                                          ramsense_feedback
XBIAS VDD VSS IBIAS PB NB VCM1 VOCM                                              ramsense_bias
XNL   VDD VSS VDDD IINP IINN MIDP MIDN PB NB VCM1 PHA PHB DMA DMB SMP EN ramsense_null_loop
.ends loops_top

XDUT vdd 0 iinp iinn outp outn outp_load outn_load ibias cmc1 cmc1_load cmc2 cmc2_load
+    vddd pha phb dma dmb smp en loops_top

* each CMC wire broken between its CMFB and the stage pull-downs
vbreak_cmc1  cmc1_load  cmc1  dc 0 ac 0
ibreak_cmc1  0          cmc1  dc 0 ac 0
vbreak_cmc2  cmc2_load  cmc2  dc 0 ac 0
ibreak_cmc2  0          cmc2  dc 0 ac 0

* Both feedback paths are broken. With one side left closed, the measured
* return ratio is (T/2) / (1 + T/2) and never reaches 0 dB on a stable loop.
vbreak_outp  outp_load  outp  dc 0 ac 0
ibreak_outp  0          outp  dc 0 ac 0
vbreak_outn  outn_load  outn  dc 0 ac 0
ibreak_outn  0          outn  dc 0 ac 0

.include $ROOT/benches/measure/nodeset.sp
.include $ROOT/benches/measure/core_replica.sp

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

* Idiff = +50 uA
VSUP   supply 0       dc {vdd}
IBS    0      ibias   dc 10u
IINP   0      iinp    dc 25u
IINN   0      iinn    dc -25u

.save v(vdd) v(iinp) v(iinn) v(outp) v(outn) v(cmc1) v(cmc2)
.save i(vrs1a) i(vrs1b) i(vrs2a) i(vrs2b) i(vrpa) i(vrpb)
.save i(vbreak_outp) i(vbreak_outn) i(vbreak_cmc1) i(vbreak_cmc2)

.control

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------

* Margins are only taken at a live operating point: both cores alive and
* the output common mode on its target, as in every bench that starts from
* its operating point, and Vod within 10 % of Rf x Idiff, with Rf read from
* its own voltage and current as in the tran bench.
.include $ROOT/benches/measure/op_check.sp
let op_iinp = @iinp[dc]
let op_iinn = @iinn[dc]
let op_rfp  = (v(iinp) - v(outn)) / (op_iinp - v(iinp) / 100k)
let op_rfn  = (v(iinn) - v(outp)) / (op_iinn - v(iinn) / 100k)
let op_zt   = (op_rfp + op_rfn) / 2 * (op_iinp - op_iinn)
let op_vod  = v(outp) - v(outn)
let op_vcm  = (v(outp) + v(outn)) / 2
let op_ref  = 0.55 * v(vdd)
echo "loops: operating point Vod $&op_vod V against $&op_zt V, Vcm $&op_vcm V against $&op_ref V"
unset loops_live
if abs(op_vod - op_zt) < 0.1 * abs(op_zt) and abs(op_vcm - op_ref) < 0.1
  set loops_live
else
  echo "loops: operating point is off or missing, no margins printed"
end

* ---------------------------------------------------------------------------
* Loops
* ---------------------------------------------------------------------------

set loop_fstart = 1k
set loop_fstop  = 10g
set loop_points = 40

if $?loops_live
  set loop_figure = pm_dm_deg
  set loop_fc_figure = fc_dm_mhz
  set loop_sides  = ( outp outn )
  .include $ROOT/benches/measure/loops.sp

  set loop_figure = pm_cm1_deg
  set loop_fc_figure = fc_cm1_mhz
  set loop_sides  = ( cmc1 )
  .include $ROOT/benches/measure/loops.sp

  set loop_figure = pm_cm2_deg
  set loop_fc_figure = fc_cm2_mhz
  set loop_sides  = ( cmc2 )
  .include $ROOT/benches/measure/loops.sp
end
.endc
.end
