* ---------------------------------------------------------------------------
* ramsense_aux.wires.spice    Estimated wire loads of the aux block
* ---------------------------------------------------------------------------
* Estimates for the schematic, removed when the block is drawn.

* Demodulator nodes, straps joining cascodes, sense gates and switches
XWXP      XP      VSS  cparasitic c=5f
XWXN      XN      VSS  cparasitic c=5f

* Integrator nodes, about 100 um of Metal2 to the null port
XWOUTP    OUTP    VSS  cparasitic c=10f
XWOUTN    OUTN    VSS  cparasitic c=10f

* Pair gates and folding nodes
XWINP     INP     VSS  cparasitic c=3f
XWINN     INN     VSS  cparasitic c=3f
XWFP      FP      VSS  cparasitic c=3f
XWFN      FN      VSS  cparasitic c=3f
XWTAIL    TAIL    VSS  cparasitic c=2f

* Bias and common-mode lines
XWPC      PC      VSS  cparasitic c=3f
XWNC      NC      VSS  cparasitic c=3f
XWPF      PF      VSS  cparasitic c=3f
XWCS      CS      VSS  cparasitic c=2f
XWSP      SP      VSS  cparasitic c=1f
XWSN      SN      VSS  cparasitic c=1f
XWPB      PB      VSS  cparasitic c=5f
XWNB      NB      VSS  cparasitic c=5f
XWVCM     VCM     VSS  cparasitic c=5f

* Dump node and blanking joints
XWDUMP    DUMP    VSS  cparasitic c=5f
XWBP1     BP1     VSS  cparasitic c=1f
XWBP2     BP2     VSS  cparasitic c=1f
XWBN1     BN1     VSS  cparasitic c=1f
XWBN2     BN2     VSS  cparasitic c=1f

* Window and reset straps across the block
XWDMA     DMA     VSS  cparasitic c=5f
XWDMAN    DMAN    VSS  cparasitic c=5f
XWDMB     DMB     VSS  cparasitic c=5f
XWDMBN    DMBN    VSS  cparasitic c=5f
XWEN      EN      VSS  cparasitic c=5f
XWENN     ENN     VSS  cparasitic c=5f

* Clamp bias
XWLF      LF      VSS  cparasitic c=1f
XWLB      LB      VSS  cparasitic c=1f
XWCL      CL      VSS  cparasitic c=2f
