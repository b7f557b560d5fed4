ramsense open-loop gain for the model fit
* ---------------------------------------------------------------------------
* open_loop.sp    Open-loop gain, input and feedback admittances
* ---------------------------------------------------------------------------

* The top level is rebuilt from its blocks as in the loops bench. Keep it in
* step with ramsense.spice and ramsense_amp.spice.

.include $ROOT/benches/board.sp

* ---------------------------------------------------------------------------
* Amplifier with the feedback opened above DC
* ---------------------------------------------------------------------------

XS1   vdd 0 inp inn midp midn pb nb cmc1  ramsense_stage1
XC1   vdd 0 midp midn vcm1 nb cmc1        ramsense_cmfb1
XS2   vdd 0 midp midn outp outn pb nb cmc2 ramsense_stage2
XC2   vdd 0 outp outn vocm nb cmc2        ramsense_cmfb2
XBIAS vdd 0 ibias pb nb vcm1 vocm         ramsense_bias
XFB   iinp iinn outp outn 0               ramsense_feedback

* The chokes close the loop at DC, so the operating point is the closed
* loop's, and the coupling capacitors drive the inputs above 1 Hz. The
* feedback network's input side is held at AC ground, as the closed loop
* holds it, so the outputs carry Rf and Cf to ground. With the mirror
* model's 100 kohm in its place, the gain reads four times too high.
LDCP  iinp   inp    1g
LDCN  iinn   inn    1g
CACP  drivep inp    1
CACN  driven inn    1
CGNP  iinp   0      1
CGNN  iinn   0      1
VDRP  drivep 0      dc 0 ac 0.5
VDRN  driven 0      dc 0 ac -0.5

* supply through a probe, zero input
VSUP  supply 0      dc {vdd}
IBS   0      ibias  dc 10u
IINP  0      iinp   dc 0
IINN  0      iinn   dc 0

* ---------------------------------------------------------------------------
* Feedback network alone
* ---------------------------------------------------------------------------

* Input side driven, output side held through a probe at its operating point
XFBM  fbinp fbinn fboutp fboutn 0         ramsense_feedback
VFBIP fbinp  0      dc {0.5 * vdd}  ac 0.5
VFBIN fbinn  0      dc {0.5 * vdd}  ac -0.5
VFBOP fboutp 0      dc {0.55 * vdd}
VFBON fboutn 0      dc {0.55 * vdd}

* ---------------------------------------------------------------------------
* Starting guesses
* ---------------------------------------------------------------------------

* The guesses of benches/measure/nodeset.sp on this deck's own nets. Without
* them both operating points fall back to gmin stepping.
.nodeset v(outp)={0.55*vdd}  v(outn)={0.55*vdd}  v(inp)={0.5*vdd}  v(inn)={0.5*vdd}
.nodeset v(iinp)={0.5*vdd}  v(iinn)={0.5*vdd}
.nodeset v(vcm1)={0.5*vdd}  v(vocm)={0.55*vdd}  v(pb)={vdd-0.94}  v(nb)=0.87
.nodeset v(midp)={0.49*vdd}  v(midn)={0.49*vdd}
.nodeset v(xs1.ta)={vdd-0.85}  v(xs1.tb)={vdd-0.85}
.nodeset v(xs1.ba)=0.78  v(xs1.bb)=0.78  v(xs1.dp)={0.5*vdd-0.98}  v(xs1.dn)={0.5*vdd-0.98}
.nodeset v(xs1.sa)={0.5*vdd-0.18}  v(xs1.sb)={0.5*vdd-0.18}
.nodeset v(xs1.up)={0.5*vdd+0.85}  v(xs1.un)={0.5*vdd+0.85}
.nodeset v(xs2.ta)={vdd-0.81}  v(xs2.tb)={vdd-0.81}
.nodeset v(xs2.ba)=0.78  v(xs2.bb)=0.78  v(xs2.dp)={0.49*vdd-0.97}  v(xs2.dn)={0.49*vdd-0.97}
.nodeset v(xs2.sa)={0.49*vdd-0.18}  v(xs2.sb)={0.49*vdd-0.18}
.nodeset v(xs2.up)={0.49*vdd+0.85}  v(xs2.un)={0.49*vdd+0.85}
.nodeset v(xs2.ya)=0.39  v(xs2.yb)=0.39  v(xs2.za)=0.41  v(xs2.zb)=0.41
.nodeset v(xs2.vnc)=1.21
.nodeset v(xc1.side)={vdd-0.91}  v(xc1.ref)={vdd-1.01}  v(xc1.tail)={0.5*vdd-0.85}
.nodeset v(xc2.side)={vdd-0.97}  v(xc2.ref)={vdd-0.98}  v(xc2.tail)={0.55*vdd-0.87}

.save v(inp) v(inn) v(outp) v(outn) v(vdd) v(ibias)
.save v(fbinp) i(vdrp) i(vsup) i(vfbip) i(vfbon)

.control
op
let op_vod   = v(outp) - v(outn)
let op_vcm   = (v(outp) + v(outn)) / 2
let op_idd   = -i(vsup)
let op_ibias = v(ibias)
echo "open_loop_vod = $&op_vod"
echo "open_loop_vcm = $&op_vcm"
echo "open_loop_idd = $&op_idd"
echo "open_loop_vbias = $&op_ibias"

ac dec 20 10 2g
let vid     = v(inp) - v(inn)
let gain    = (v(outp) - v(outn)) / vid
let input_y = -i(vdrp) / v(inp)
let fb_y21  = i(vfbon) / v(fbinp)
let fb_y11  = -i(vfbip) / v(fbinp)
wrdata open_loop.data gain input_y fb_y21 fb_y11
let open_loop_points = length(frequency)
echo "open_loop_points = $&open_loop_points"
.endc
.end
