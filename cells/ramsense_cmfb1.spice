* ---------------------------------------------------------------------------
* ramsense_cmfb1.spice    Stage-1 common-mode feedback
* ---------------------------------------------------------------------------

.subckt ramsense_cmfb1 VDD VSS OUTP OUTN VCM1 NB CMC
.include wires/ramsense_cmfb1.wires.spice

* sense divider
XRP    OUTP  SENSE VSS  rhigh         w=0.5u l=45.7u b=9    $ 1.5 Mohm, stays above 1.2 Mohm at bcs and -40 C
XRN    OUTN  SENSE VSS  rhigh         w=0.5u l=45.7u b=9    $ 1.5 Mohm

* The feed-forward caps bypass the sense resistors, so the divider has no
* pole near the loop crossover (1.5 Mohm against the gate load alone would
* put one near 1 MHz). Bottom plates face the outputs to keep their
* parasitic off the sense node.
XCP    SENSE OUTP       cap_cmim      w=11.5u l=11.5u       $ 200 fF
XCN    SENSE OUTN       cap_cmim      w=11.5u l=11.5u       $ 200 fF

* error pair
XMS    SIDE  SENSE TAIL VSS sg13_hv_nmos w=40u l=1u ng=4    $ 10 uA, moderate inversion
XMR    REF   VCM1  TAIL VSS sg13_hv_nmos w=40u l=1u ng=4    $ 10 uA, moderate inversion
XMT    TAIL  NB    VSS  VSS sg13_hv_nmos w=10u l=2u ng=2    $ 20 uA tail, 2 x Icm

* pair loads
XPS    SIDE  SIDE  VDD  VDD sg13_hv_pmos w=4u  l=0.8u       $ 10 uA, short L keeps the pole above 300 MHz
XPR    REF   REF   VDD  VDD sg13_hv_pmos w=4u  l=0.8u       $ matches the sense side
XPM    CMC   SIDE  VDD  VDD sg13_hv_pmos w=4u  l=0.8u       $ copies I_a 1:1

* control line
XNC    CMC   CMC   VSS  VSS sg13_hv_nmos w=5u  l=2u         $ matches the stage pull-downs

.ends ramsense_cmfb1
