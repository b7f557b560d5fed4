ramsense open-loop gain for the model fit
* ---------------------------------------------------------------------------
* open_loop.sp    Open-loop gain, input and feedback admittances
* ---------------------------------------------------------------------------

* The top level is rebuilt here, because the amplifier inputs must leave it
* apart from the feedback network's. Keep it in step with ramsense.spice. It
* keeps the instance names of the fixture (XDUT, XAMP), so the starting
* guesses of the testbenches find the same nets.

.include $ROOT/cells/ramsense_null_loop.spice
.include $ROOT/cells/ramsense_amp.spice
.include $ROOT/benches/board.sp
.include $ROOT/benches/logic.sp

* ---------------------------------------------------------------------------
* Amplifier with the feedback opened above DC
* ---------------------------------------------------------------------------

.subckt open_top VDD VSS INP INN IINP IINN OUTP OUTN IBIAS VDDD PHA PHB DMA DMB SMP EN
XAMP  VDD VSS INP INN OUTP OUTN PB NB VCM1 VOCM MIDP MIDN ramsense_amp
XFB   IINP IINN OUTP OUTN VSS                   ramsense_feedback
XBIAS VDD VSS IBIAS PB NB VCM1 VOCM             ramsense_bias
XNL   VDD VSS VDDD INP INN MIDP MIDN PB NB VCM1 PHA PHB DMA DMB SMP EN ramsense_null_loop
.ends open_top

XDUT  vdd 0 inp inn iinp iinn outp outn ibias vddd pha phb dma dmb smp en open_top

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

* Without the starting guesses both operating points fall back to gmin
* stepping.
.include $ROOT/benches/measure/nodeset.sp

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
