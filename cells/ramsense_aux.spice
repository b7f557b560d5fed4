* ---------------------------------------------------------------------------
* ramsense_aux.spice    Chopped auxiliary transconductor and integrator
* ---------------------------------------------------------------------------

.subckt ramsense_aux VDD VSS INP INN OUTP OUTN DMA DMAN DMB DMBN EN ENN PB NB VCM

* input pair
XM1P  FN  INP TAIL VSS sg13_hv_nmos w=40u l=2u ng=8      $ 5 uA, weak inversion, gm about 90 uS sets the ramp
XM1N  FP  INN TAIL VSS sg13_hv_nmos w=40u l=2u ng=8      $ matches M1P, 2u long for drain resistance at the folding node
XMT   TAIL NB VSS  VSS sg13_hv_nmos w=5u  l=2u ng=1      $ one NB unit, 10 uA

* input reset
* With EN low the modulator may leave the pair gates open for good (CHOP low,
* no clock), so they are held at VCM, a gate-only reference, to stay defined.
XIRP  INP  ENN VCM  VSS sg13_hv_nmos w=0.5u l=0.5u ng=1  $ minimum size, only holds a gate
XIRPP INP  EN  VCM  VDD sg13_hv_pmos w=0.5u l=0.5u ng=1  $ minimum size
XIRN  INN  ENN VCM  VSS sg13_hv_nmos w=0.5u l=0.5u ng=1  $ matches XIRP
XIRNP INN  EN  VCM  VDD sg13_hv_pmos w=0.5u l=0.5u ng=1  $ matches XIRPP

* folding sources, common-mode controlled
XMFP  FP  PF  VDD  VDD sg13_hv_pmos w=3u  l=4u ng=1      $ 7.5 uA, low gm/Id keeps its noise small
XMFN  FN  PF  VDD  VDD sg13_hv_pmos w=3u  l=4u ng=1      $ matches MFP

* output sinks
XMSP  SP  NB  VSS  VSS sg13_hv_nmos w=1.25u l=2u ng=1    $ quarter NB unit, 2.5 uA
XMSN  SN  NB  VSS  VSS sg13_hv_nmos w=1.25u l=2u ng=1    $ matches MSP

* cascode bias
XMPC  PC  PC  VDD  VDD sg13_hv_pmos w=1u  l=6u ng=1      $ folding node about 0.8 V below VDD
XMPCS PC  NB  VSS  VSS sg13_hv_nmos w=1.25u l=2u ng=1    $ 2.5 uA
XMNC  NC  NC  VSS  VSS sg13_hv_nmos w=1u  l=12u ng=1     $ sink Vds about 0.5 V, for its output resistance
XMNCS NC  PB  VDD  VDD sg13_hv_pmos w=3.75u l=2u ng=1    $ quarter PB unit, 2.5 uA

* common-mode control
* The sense gates sit on the integrator nodes for good, so they share no
* charge with them. They run in strong inversion, so 0.4 V across the
* integrator shifts the sensed common mode by about 0.1 V only.
XMQP  VDD XP   CS  VSS sg13_hv_nmos w=0.5u l=2u ng=1     $ 1.25 uA
XMQN  VDD XN   CS  VSS sg13_hv_nmos w=0.5u l=2u ng=1     $ matches MQP
XMRP  PF  VCM CS   VSS sg13_hv_nmos w=0.5u l=2u ng=1     $ reference side, 1.25 uA
XMRN  PF  VCM CS   VSS sg13_hv_nmos w=0.5u l=2u ng=1     $ reference side, 1.25 uA
XMCT  CS  NB  VSS  VSS sg13_hv_nmos w=2.5u l=2u ng=1     $ half NB unit, 5 uA
XMPF  PF  PF  VDD  VDD sg13_hv_pmos w=1u  l=4u ng=1      $ 2.5 uA, MFP and MFN are 3x

* demodulator, folding side
* The windows steer the currents at the low-impedance folding and sink
* nodes. Each cascode drain stays on one node for good, so no switched node
* swings with the integrator and shares its charge with Cint. While both
* windows are closed the currents go through their own cascodes to the dump.
XSAP  FP   DMAN FAP  VDD sg13_hv_pmos w=1u  l=0.5u ng=1  $ FP to XP, about 10 kohm
XSAN  FN   DMAN FAN  VDD sg13_hv_pmos w=1u  l=0.5u ng=1  $ FN to XN
XSBP  FP   DMBN FBP  VDD sg13_hv_pmos w=1u  l=0.5u ng=1  $ FP to XN
XSBN  FN   DMBN FBN  VDD sg13_hv_pmos w=1u  l=0.5u ng=1  $ FN to XP
XSDP1 FP   DMA  FDP1 VDD sg13_hv_pmos w=2u  l=0.5u ng=1  $ FP to the dump, both windows closed, twice as wide
XSDP2 FDP1 DMB  FDP  VDD sg13_hv_pmos w=2u  l=0.5u ng=1  $ so the pair drops what one window switch does
XSDN1 FN   DMA  FDN1 VDD sg13_hv_pmos w=2u  l=0.5u ng=1  $ FN to the dump, both windows closed
XSDN2 FDN1 DMB  FDN  VDD sg13_hv_pmos w=2u  l=0.5u ng=1
XMCAP XP   PC   FAP  FAP sg13_hv_pmos w=4u  l=2u ng=1    $ 2.5 uA, own well, 2u long for gain
XMCAN XN   PC   FAN  FAN sg13_hv_pmos w=4u  l=2u ng=1    $ matches MCAP
XMCBP XN   PC   FBP  FBP sg13_hv_pmos w=4u  l=2u ng=1    $ matches MCAP
XMCBN XP   PC   FBN  FBN sg13_hv_pmos w=4u  l=2u ng=1    $ matches MCAP
XMCDP DUMP PC   FDP  FDP sg13_hv_pmos w=4u  l=2u ng=1    $ matches MCAP
XMCDN DUMP PC   FDN  FDN sg13_hv_pmos w=4u  l=2u ng=1    $ matches MCAP

* demodulator, sink side
XKAP  SP   DMA  KAP  VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 $ XP to SP
XKAN  SN   DMA  KAN  VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 $ XN to SN
XKBP  SP   DMB  KBP  VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 $ XN to SP
XKBN  SN   DMB  KBN  VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 $ XP to SN
XKDP1 SP   DMAN KDP1 VSS sg13_hv_nmos w=1u  l=0.5u ng=1  $ dump to SP, both windows closed, twice as wide
XKDP2 KDP1 DMBN KDP  VSS sg13_hv_nmos w=1u  l=0.5u ng=1
XKDN1 SN   DMAN KDN1 VSS sg13_hv_nmos w=1u  l=0.5u ng=1  $ dump to SN, both windows closed
XKDN2 KDN1 DMBN KDN  VSS sg13_hv_nmos w=1u  l=0.5u ng=1
XMKAP XP   NC   KAP  VSS sg13_hv_nmos w=4u  l=4u ng=1    $ 2.5 uA, 4u long for gain
XMKAN XN   NC   KAN  VSS sg13_hv_nmos w=4u  l=4u ng=1    $ matches MKAP
XMKBP XN   NC   KBP  VSS sg13_hv_nmos w=4u  l=4u ng=1    $ matches MKAP
XMKBN XP   NC   KBN  VSS sg13_hv_nmos w=4u  l=4u ng=1    $ matches MKAP
XMKDP DUMP NC   KDP  VSS sg13_hv_nmos w=4u  l=4u ng=1    $ matches MKAP
XMKDN DUMP NC   KDN  VSS sg13_hv_nmos w=4u  l=4u ng=1    $ matches MKAP

* dump
* Nothing drives the dump. The currents into it are those that the
* common-mode loop balances on the integrator, and the cascodes' output
* resistance pulls it toward the integrator common mode. The reset starts it
* there.
XCD   DUMP VSS cap_cmim w=25.8u l=25.8u                  $ 1 pF, holds the dump level

* integrator reset
XRP   XP   ENN DUMP VSS sg13_hv_nmos w=1u l=0.5u ng=1
XRPP  XP   EN  DUMP VDD sg13_hv_pmos w=1u l=0.5u ng=1
XRN   XN   ENN DUMP VSS sg13_hv_nmos w=1u l=0.5u ng=1
XRNP  XN   EN  DUMP VDD sg13_hv_pmos w=1u l=0.5u ng=1
XRD   XP   ENN XN   VSS sg13_hv_nmos w=1u l=0.5u ng=1
XRDP  XP   EN  XN   VDD sg13_hv_pmos w=1u l=0.5u ng=1

* integrating capacitors
* 1.4 pF a side, with the followers' gain of about 0.8 and no hold to share
* with, puts the loop gain a sample near 0.7 at tt.
XCP1  XP   VSS cap_cmim w=21.6u l=21.6u                  $ 0.7 pF unit
XCP2  XP   VSS cap_cmim w=21.6u l=21.6u                  $ 0.7 pF unit
XCN1  XN   VSS cap_cmim w=21.6u l=21.6u                  $ 0.7 pF unit
XCN2  XN   VSS cap_cmim w=21.6u l=21.6u                  $ 0.7 pF unit

* clamp bias
XMLF  VDD VCM  LF   VSS sg13_hv_nmos w=1u  l=5u ng=1     $ follower in strong inversion, clamp onset above 0.35 V
XMLS  LF  NB   VSS  VSS sg13_hv_nmos w=1.25u l=2u ng=1   $ 2.5 uA
XMLR1 LB  LB   LF   VSS sg13_hv_nmos w=20u l=1u ng=2     $ weak inversion, LB below VCM by about half the clamp level
XMLR2 CL  CL   LB   VSS sg13_hv_nmos w=20u l=1u ng=2     $ replica of MCL at its onset density
XMLI  CL  PB   VDD  VDD sg13_hv_pmos w=1.5u l=2u ng=1    $ 1 uA

* buffers to the null port
* Each sample of the null port charges its T-switch from the integrator, and
* that charge, taken from Cint and dumped at the quiet level, leaked the
* integrator. A follower pair drives the port instead. The NMOS level shift
* down and the PMOS one up leave OUTP within about 0.05 V of XP. The T-switch
* still pulls the follower output toward the quiet level as it closes, so
* the output carries 1 pF and 10 uA, which keep the sag and its recovery
* inside the first few ns of the sample slot.
XBNP  VDD  XP   BUP  VSS  sg13_hv_nmos w=4u  l=1u ng=1   $ follower, weak inversion
XBNN  VDD  XN   BUN  VSS  sg13_hv_nmos w=4u  l=1u ng=1   $ matches XBNP
XBSP  BUP  NB   VSS  VSS  sg13_hv_nmos w=1.25u l=2u ng=1 $ quarter NB unit, 2.5 uA
XBSN  BUN  NB   VSS  VSS  sg13_hv_nmos w=1.25u l=2u ng=1 $ matches XBSP
XBPP  VSS  BUP  OUTP OUTP sg13_hv_pmos w=16u l=1.5u ng=2 $ own well, Vsg restores the level of XP
XBPN  VSS  BUN  OUTN OUTN sg13_hv_pmos w=16u l=1.5u ng=2 $ matches XBPP
XBCP  OUTP PB   VDD  VDD  sg13_hv_pmos w=15u l=2u ng=1   $ one PB unit, 10 uA
XBCN  OUTN PB   VDD  VDD  sg13_hv_pmos w=15u l=2u ng=1   $ matches XBCP
XCBP  OUTP VSS  cap_cmim w=25.8u l=25.8u                 $ 1 pF, holds OUTP as the T-switch closes
XCBN  OUTN VSS  cap_cmim w=25.8u l=25.8u                 $ matches XCBP

* differential clamp
XMCL  XP   CL  XN   VSS sg13_hv_nmos w=1u  l=1u ng=1     $ 1/40 of MLR2, onset at about 25 nA

.include wires/ramsense_aux.wires.spice

.ends ramsense_aux
