* ---------------------------------------------------------------------------
* ramsense_aux.wires.spice    Estimated wire loads of the aux block
* ---------------------------------------------------------------------------
* Estimates for the schematic, removed when the block is drawn.

* Integrator nodes, straps joining the capacitors, cascode drains, sense,
* clamp and follower gates
XWXP      XP      VSS  cparasitic c=8f
XWXN      XN      VSS  cparasitic c=8f

* Follower outputs, about 100 um of Metal2 to the null port
XWOUTP    OUTP    VSS  cparasitic c=10f
XWOUTN    OUTN    VSS  cparasitic c=10f
XWBUP     BUP     VSS  cparasitic c=1f
XWBUN     BUN     VSS  cparasitic c=1f

* Pair gates, folding nodes and sink nodes, straps to three switches each
XWINP     INP     VSS  cparasitic c=3f
XWINN     INN     VSS  cparasitic c=3f
XWFP      FP      VSS  cparasitic c=5f
XWFN      FN      VSS  cparasitic c=5f
XWSP      SP      VSS  cparasitic c=3f
XWSN      SN      VSS  cparasitic c=3f
XWTAIL    TAIL    VSS  cparasitic c=2f

* Cascode sources behind the window switches
XWFAP     FAP     VSS  cparasitic c=1f
XWFAN     FAN     VSS  cparasitic c=1f
XWFBP     FBP     VSS  cparasitic c=1f
XWFBN     FBN     VSS  cparasitic c=1f
XWFDP     FDP     VSS  cparasitic c=1f
XWFDN     FDN     VSS  cparasitic c=1f
XWFDP1    FDP1    VSS  cparasitic c=1f
XWFDN1    FDN1    VSS  cparasitic c=1f
XWKAP     KAP     VSS  cparasitic c=1f
XWKAN     KAN     VSS  cparasitic c=1f
XWKBP     KBP     VSS  cparasitic c=1f
XWKBN     KBN     VSS  cparasitic c=1f
XWKDP     KDP     VSS  cparasitic c=1f
XWKDN     KDN     VSS  cparasitic c=1f
XWKDP1    KDP1    VSS  cparasitic c=1f
XWKDN1    KDN1    VSS  cparasitic c=1f

* Bias and common-mode lines
XWPC      PC      VSS  cparasitic c=5f
XWNC      NC      VSS  cparasitic c=5f
XWPF      PF      VSS  cparasitic c=3f
XWCS      CS      VSS  cparasitic c=2f
XWPB      PB      VSS  cparasitic c=5f
XWNB      NB      VSS  cparasitic c=5f
XWVCM     VCM     VSS  cparasitic c=5f

* Dump node
XWDUMP    DUMP    VSS  cparasitic c=5f

* Window and reset straps across the block
XWDMA     DMA     VSS  cparasitic c=8f
XWDMAN    DMAN    VSS  cparasitic c=8f
XWDMB     DMB     VSS  cparasitic c=8f
XWDMBN    DMBN    VSS  cparasitic c=8f
XWEN      EN      VSS  cparasitic c=5f
XWENN     ENN     VSS  cparasitic c=5f

* Clamp bias
XWLF      LF      VSS  cparasitic c=1f
XWLB      LB      VSS  cparasitic c=1f
XWCL      CL      VSS  cparasitic c=2f
