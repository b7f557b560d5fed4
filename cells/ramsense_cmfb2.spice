* ---------------------------------------------------------------------------
* ramsense_cmfb2.spice    Stage-2 common-mode feedback
* ---------------------------------------------------------------------------

.subckt ramsense_cmfb2 VDD VSS OUTP OUTN VOCM NB CMC

* sense divider
XRP    OUTP  SENSE VSS  rppd          w=0.5u l=19u b=9      $ 100 kohm
XRN    OUTN  SENSE VSS  rppd          w=0.5u l=19u b=9      $ 100 kohm

* The feed-forward caps bypass the sense resistors, so the divider has no
* pole near the loop crossover. Bottom plates face the outputs to keep
* their parasitic off the sense node.
XCP    SENSE OUTP       cap_cmim      w=11.5u l=11.5u       $ 200 fF
XCN    SENSE OUTN       cap_cmim      w=11.5u l=11.5u       $ 200 fF

* error pair, two units a side for the common-centroid row
XMS1   SIDE  SENSE TAIL VSS sg13_hv_nmos w=160u l=1u ng=16  $ 80 uA in two units, moderate inversion, low offset
XMS2   SIDE  SENSE TAIL VSS sg13_hv_nmos w=160u l=1u ng=16  $ 80 uA in two units, moderate inversion, low offset
XMR1   REF   VOCM  TAIL VSS sg13_hv_nmos w=160u l=1u ng=16  $ 80 uA in two units, moderate inversion, low offset
XMR2   REF   VOCM  TAIL VSS sg13_hv_nmos w=160u l=1u ng=16  $ 80 uA in two units, moderate inversion, low offset
XMT    TAIL  NB    VSS  VSS sg13_hv_nmos w=80u l=2u ng=16   $ 160 uA tail, 2 x Icm

* pair loads, two units each for the interdigitated row
XPS1   SIDE  SIDE  VDD  VDD sg13_hv_pmos w=16u l=0.8u ng=4  $ 80 uA in two units, short L keeps the pole above 300 MHz
XPS2   SIDE  SIDE  VDD  VDD sg13_hv_pmos w=16u l=0.8u ng=4  $ 80 uA in two units, short L keeps the pole above 300 MHz
XPR1   REF   REF   VDD  VDD sg13_hv_pmos w=16u l=0.8u ng=4  $ matches the sense side
XPR2   REF   REF   VDD  VDD sg13_hv_pmos w=16u l=0.8u ng=4  $ matches the sense side
XPM1   CMC   SIDE  VDD  VDD sg13_hv_pmos w=16u l=0.8u ng=4  $ copies I_a 1:1
XPM2   CMC   SIDE  VDD  VDD sg13_hv_pmos w=16u l=0.8u ng=4  $ copies I_a 1:1

* control line
XNC    CMC   CMC   VSS  VSS sg13_hv_nmos w=100u l=2u ng=20  $ stage pull-downs copy 0.85 of I_a

.ends ramsense_cmfb2
