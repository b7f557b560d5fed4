* ---------------------------------------------------------------------------
* ramsense_aux.spice    Chopped auxiliary transconductor and integrator
* ---------------------------------------------------------------------------

.subckt ramsense_aux VDD VSS INP INN OUTP OUTN DMA DMAN DMB DMBN EN ENN PB NB VCM

* input pair
XM1P  FN  INP TAIL VSS sg13_hv_nmos w=20u l=1u ng=4     $ 5 uA, weak inversion, gm about 91 uS sets the ramp
XM1N  FP  INN TAIL VSS sg13_hv_nmos w=20u l=1u ng=4     $ matches M1P
XMT   TAIL NB VSS  VSS sg13_hv_nmos w=5u  l=2u ng=1     $ one NB unit, 10 uA

* input reset
* With EN low the modulator may leave the pair gates open for good (CHOP low,
* no clock), so they are held at VCM, a gate-only reference, to stay defined.
XIRP  INP  ENN VCM  VSS sg13_hv_nmos w=0.5u l=0.5u ng=1   $ minimum size, only holds a gate
XIRPP INP  EN  VCM  VDD sg13_hv_pmos w=0.5u l=0.5u ng=1   $ minimum size
XIRN  INN  ENN VCM  VSS sg13_hv_nmos w=0.5u l=0.5u ng=1   $ matches XIRP
XIRNP INN  EN  VCM  VDD sg13_hv_pmos w=0.5u l=0.5u ng=1   $ matches XIRPP

* folding sources, common-mode controlled
XMFP  FP  PF  VDD  VDD sg13_hv_pmos w=3u  l=4u ng=1     $ 7.5 uA, low gm/Id keeps its noise small
XMFN  FN  PF  VDD  VDD sg13_hv_pmos w=3u  l=4u ng=1     $ matches MFP

* output branches
XMCP  XP  PC  FP   FP  sg13_hv_pmos w=2u  l=1u ng=1     $ 2.5 uA, own well, narrow to keep XP small
XMCN  XN  PC  FN   FN  sg13_hv_pmos w=2u  l=1u ng=1     $ matches MCP
XMKP  XP  NC  SP   VSS sg13_hv_nmos w=1u  l=1u ng=1     $ narrow to keep XP small
XMKN  XN  NC  SN   VSS sg13_hv_nmos w=1u  l=1u ng=1     $ matches MKP
XMSP  SP  NB  VSS  VSS sg13_hv_nmos w=1.25u l=2u ng=1   $ quarter NB unit, 2.5 uA
XMSN  SN  NB  VSS  VSS sg13_hv_nmos w=1.25u l=2u ng=1   $ matches MSP

* cascode bias
XMPC  PC  PC  VDD  VDD sg13_hv_pmos w=1u  l=6u ng=1     $ folding node about 0.5 V below VDD, MCP saturated at ss_hot
XMPCS PC  NB  VSS  VSS sg13_hv_nmos w=1.25u l=2u ng=1   $ 2.5 uA
XMNC  NC  NC  VSS  VSS sg13_hv_nmos w=1u  l=8u ng=1     $ Vgs sets the sink Vds about 0.4 V
XMNCS NC  PB  VDD  VDD sg13_hv_pmos w=3.75u l=2u ng=1   $ quarter PB unit, 2.5 uA

* common-mode control
* The sense gates load XP and XN, so they are small. They run in strong
* inversion, so 0.4 V across the integrator shifts the sensed common mode by
* about 0.1 V only.
XMQP  VDD XP  CS   VSS sg13_hv_nmos w=0.5u l=2u ng=1     $ 1.25 uA
XMQN  VDD XN  CS   VSS sg13_hv_nmos w=0.5u l=2u ng=1     $ matches MQP
XMRP  PF  VCM CS   VSS sg13_hv_nmos w=0.5u l=2u ng=1     $ reference side, 1.25 uA
XMRN  PF  VCM CS   VSS sg13_hv_nmos w=0.5u l=2u ng=1     $ reference side, 1.25 uA
XMCT  CS  NB  VSS  VSS sg13_hv_nmos w=2.5u l=2u ng=1    $ half NB unit, 5 uA
XMPF  PF  PF  VDD  VDD sg13_hv_pmos w=1u  l=4u ng=1     $ 2.5 uA, MFP and MFN are 3x

* demodulator
* Every switch on XP and XN is minimum width. Their capacitance is charged to
* the dump voltage and shared with Cint at each window, which leaks Cint.
XDAP  XP  DMA  OUTP VSS sg13_hv_nmos w=0.3u l=0.5u ng=1
XDAPP XP  DMAN OUTP VDD sg13_hv_pmos w=0.3u l=0.5u ng=1
XDAN  XN  DMA  OUTN VSS sg13_hv_nmos w=0.3u l=0.5u ng=1
XDANP XN  DMAN OUTN VDD sg13_hv_pmos w=0.3u l=0.5u ng=1
XDBP  XP  DMB  OUTN VSS sg13_hv_nmos w=0.6u l=0.5u ng=1
XDBPP XP  DMBN OUTN VDD sg13_hv_pmos w=0.6u l=0.5u ng=1
XDBN  XN  DMB  OUTP VSS sg13_hv_nmos w=0.6u l=0.5u ng=1
XDBNP XN  DMBN OUTP VDD sg13_hv_pmos w=0.6u l=0.5u ng=1

* blanking to the dump node
* Series pairs conduct only while both DMA and DMB are low.
XBP1  XP  DMAN BP1  VSS sg13_hv_nmos w=0.3u l=0.5u ng=1
XBP2  BP1 DMBN DUMP VSS sg13_hv_nmos w=0.3u l=0.5u ng=1
XBP3  XP  DMA  BP2  VDD sg13_hv_pmos w=0.3u l=0.5u ng=1
XBP4  BP2 DMB  DUMP VDD sg13_hv_pmos w=0.3u l=0.5u ng=1
XBN1  XN  DMAN BN1  VSS sg13_hv_nmos w=0.3u l=0.5u ng=1
XBN2  BN1 DMBN DUMP VSS sg13_hv_nmos w=0.3u l=0.5u ng=1
XBN3  XN  DMA  BN2  VDD sg13_hv_pmos w=0.3u l=0.5u ng=1
XBN4  BN2 DMB  DUMP VDD sg13_hv_pmos w=0.3u l=0.5u ng=1
XCD   DUMP VSS cap_cmim w=25.8u l=25.8u                 $ 1 pF, holds the common-mode loop while blanked

* integrator reset
XRP   OUTP ENN DUMP VSS sg13_hv_nmos w=1u l=0.5u ng=1
XRPP  OUTP EN  DUMP VDD sg13_hv_pmos w=1u l=0.5u ng=1
XRN   OUTN ENN DUMP VSS sg13_hv_nmos w=1u l=0.5u ng=1
XRNP  OUTN EN  DUMP VDD sg13_hv_pmos w=1u l=0.5u ng=1
XRD   OUTP ENN OUTN VSS sg13_hv_nmos w=1u l=0.5u ng=1
XRDP  OUTP EN  OUTN VDD sg13_hv_pmos w=1u l=0.5u ng=1

* integrating capacitors
* 1.4 pF a side puts the loop gain a sample near 0.7 at tt, and 0.63 to 0.73
* over the corners, so the null settles in six chop periods and stays below
* 1.0 down to a 24 MHz clock.
XCP1  OUTP VSS cap_cmim w=21.6u l=21.6u                 $ 0.7 pF unit
XCP2  OUTP VSS cap_cmim w=21.6u l=21.6u                 $ 0.7 pF unit
XCN1  OUTN VSS cap_cmim w=21.6u l=21.6u                 $ 0.7 pF unit
XCN2  OUTN VSS cap_cmim w=21.6u l=21.6u                 $ 0.7 pF unit

* clamp bias
XMLF  VDD VCM  LF   VSS sg13_hv_nmos w=1u  l=3u ng=1    $ follower in strong inversion, sets the clamp level
XMLS  LF  NB   VSS  VSS sg13_hv_nmos w=1.25u l=2u ng=1  $ 2.5 uA
XMLR1 LB  LB   LF   VSS sg13_hv_nmos w=20u l=1u ng=2    $ weak inversion, LB about 0.2 V below VCM
XMLR2 CL  CL   LB   VSS sg13_hv_nmos w=20u l=1u ng=2    $ replica of MCL at its onset density
XMLI  CL  PB   VDD  VDD sg13_hv_pmos w=1.5u l=2u ng=1   $ 1 uA

* differential clamp
XMCL  OUTP CL  OUTN VSS sg13_hv_nmos w=1u  l=1u ng=1    $ 1/40 of MLR2, onset at about 25 nA

.ends ramsense_aux
