ramsense loop stability
* ---------------------------------------------------------------------------
* loops.sp    Phase margins of the differential and both CMFB loops
* ---------------------------------------------------------------------------

* The top level is rebuilt here from its blocks, because the break sources
* must sit in wires that are internal to ramsense and ramsense_amp. Keep it
* in step with ramsense.spice and ramsense_amp.spice.

.include $ROOT/benches/board.sp

* ---------------------------------------------------------------------------
* Amplifier with its loops broken
* ---------------------------------------------------------------------------

* input stage, CMC1 broken between cmfb1 and the stage pull-downs
XS1 vdd 0 iinp iinn midp midn pb nb cmc1_load ramsense_stage1
XC1 vdd 0 midp midn vcm1 nb cmc1              ramsense_cmfb1
vbreak_cmc1  cmc1_load  cmc1  dc 0 ac 0
ibreak_cmc1  0          cmc1  dc 0 ac 0

* output stage, CMC2 broken the same way
XS2 vdd 0 midp midn outp outn pb nb cmc2_load ramsense_stage2
XC2 vdd 0 outp outn vocm nb cmc2              ramsense_cmfb2
vbreak_cmc2  cmc2_load  cmc2  dc 0 ac 0
ibreak_cmc2  0          cmc2  dc 0 ac 0

* Both feedback paths are broken. With one side left closed, the measured
* return ratio is (T/2) / (1 + T/2) and never reaches 0 dB on a stable loop.
XFB iinp iinn outp_load outn_load 0           ramsense_feedback
vbreak_outp  outp_load  outp  dc 0 ac 0
ibreak_outp  0          outp  dc 0 ac 0
vbreak_outn  outn_load  outn  dc 0 ac 0
ibreak_outn  0          outn  dc 0 ac 0

XBIAS vdd 0 ibias pb nb vcm1 vocm             ramsense_bias

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

* Idiff = +50 uA
VSUP   supply 0       dc {vdd}
IBS    0      ibias   dc 10u
IINP   0      iinp    dc 25u
IINN   0      iinn    dc -25u

.save v(vdd) v(iinp) v(iinn) v(outp) v(outn) v(cmc1) v(cmc2)
.save i(vbreak_outp) i(vbreak_outn) i(vbreak_cmc1) i(vbreak_cmc2)

.control

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------

* Margins are only taken at a live operating point. Vod must lie within 10 %
* of Rf x Idiff, with Rf read from its own voltage and current as in the tran
* bench, and the output common mode within 0.1 V of 0.55 x VDD. A failed op
* leaves the vectors missing, which reads as off.
op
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
