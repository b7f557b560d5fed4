* ---------------------------------------------------------------------------
* ramsense_cmfb1.spice    Stage-1 common-mode feedback
* ---------------------------------------------------------------------------

.subckt ramsense_cmfb1 VDD VSS OUTP OUTN VCM1 NB CMC

* sense divider
XRP    OUTP  SENSE VSS  rhigh         w=0.5u l=45.7u b=9    $ 1.5 Mohm, stays above 1.2 Mohm at bcs and -40 C
XRN    OUTN  SENSE VSS  rhigh         w=0.5u l=45.7u b=9    $ 1.5 Mohm

* The feed-forward caps bypass the sense resistors, so the divider has no
* pole near the loop crossover (1.5 Mohm against the gate load alone would
* put one near 1 MHz). Bottom plates face the outputs to keep their
* parasitic off the sense node.
XCP    SENSE OUTP       cap_cmim      w=11.5u l=11.5u       $ 200 fF
XCN    SENSE OUTN       cap_cmim      w=11.5u l=11.5u       $ 200 fF

* error pair, two units a side for the common-centroid row
XMS1   SIDE  SENSE TAIL VSS sg13_hv_nmos w=20u l=1u ng=2    $ 10 uA in two units, moderate inversion
XMS2   SIDE  SENSE TAIL VSS sg13_hv_nmos w=20u l=1u ng=2    $ 10 uA in two units, moderate inversion
XMR1   REF   VCM1  TAIL VSS sg13_hv_nmos w=20u l=1u ng=2    $ 10 uA in two units, moderate inversion
XMR2   REF   VCM1  TAIL VSS sg13_hv_nmos w=20u l=1u ng=2    $ 10 uA in two units, moderate inversion
XMT    TAIL  NB    VSS  VSS sg13_hv_nmos w=10u l=2u ng=2    $ 20 uA tail, 2 x Icm

* pair loads, two units each for the interdigitated row
XPS1   SIDE  SIDE  VDD  VDD sg13_hv_pmos w=2u  l=0.8u       $ 10 uA in two units, short L keeps the pole above 300 MHz
XPS2   SIDE  SIDE  VDD  VDD sg13_hv_pmos w=2u  l=0.8u       $ 10 uA in two units, short L keeps the pole above 300 MHz
XPR1   REF   REF   VDD  VDD sg13_hv_pmos w=2u  l=0.8u       $ matches the sense side
XPR2   REF   REF   VDD  VDD sg13_hv_pmos w=2u  l=0.8u       $ matches the sense side
XPM1   CMC   SIDE  VDD  VDD sg13_hv_pmos w=2u  l=0.8u       $ copies I_a 1:1
XPM2   CMC   SIDE  VDD  VDD sg13_hv_pmos w=2u  l=0.8u       $ copies I_a 1:1

* control line
XNC    CMC   CMC   VSS  VSS sg13_hv_nmos w=5u  l=2u         $ matches the stage pull-downs

.ends ramsense_cmfb1
