* ---------------------------------------------------------------------------
* ramsense_null.spice    Sample-and-hold and common-mode-neutral null port
* ---------------------------------------------------------------------------

.subckt ramsense_null VDD VSS INP INN OUTP OUTN SMP SMPN EN ENN PB NB

* sample control
* With EN low the output gates and shunts close and the input gates open, so
* the holds sit at QUIET, a zero null, without seeing an integrator that a
* stopped clock may have wound up. No node of the block floats, and the port
* starts from a zero null whenever EN rises.
XSGN1  SAMPLEN SMP  VSS   VSS  sg13_hv_nmos w=1u    l=0.45u $ NOR of SMP and ENN, minimum size
XSGN2  SAMPLEN ENN  VSS   VSS  sg13_hv_nmos w=1u    l=0.45u $ NOR of SMP and ENN, minimum size
XSGP1  SAMPLEN SMP  SGMID VDD  sg13_hv_pmos w=5u    l=0.4u  $ two in series, 2x the inverter PMOS
XSGP2  SGMID   ENN  VDD   VDD  sg13_hv_pmos w=5u    l=0.4u  $ two in series, 2x the inverter PMOS
XSGIN  SAMPLE  SAMPLEN VSS VSS sg13_hv_nmos w=1u    l=0.45u $ minimum inverter
XSGIP  SAMPLE  SAMPLEN VDD VDD sg13_hv_pmos w=2.5u  l=0.4u  $ about 2.5x the NMOS
XSIN1  INPUTN  SMP  SIMID VSS  sg13_hv_nmos w=2u    l=0.45u $ NAND of SMP and EN, two in series
XSIN2  SIMID   EN   VSS   VSS  sg13_hv_nmos w=2u    l=0.45u $ NAND of SMP and EN, two in series
XSIP1  INPUTN  SMP  VDD   VDD  sg13_hv_pmos w=2.5u  l=0.4u  $ one of two in parallel
XSIP2  INPUTN  EN   VDD   VDD  sg13_hv_pmos w=2.5u  l=0.4u  $ one of two in parallel
XSIIN  INPUT   INPUTN VSS VSS  sg13_hv_nmos w=1u    l=0.45u $ minimum inverter
XSIIP  INPUT   INPUTN VDD VDD  sg13_hv_pmos w=2.5u  l=0.4u  $ about 2.5x the NMOS

* T-switch inputs
* Every switch is a transmission gate. With its signal near mid-supply, an
* open NMOS sees Vgs near -VDD/2 and an open PMOS Vsg near -VDD/2, so neither
* leaks by subthreshold conduction.
XS1NP  TEEP  INPUT    INP   VSS  sg13_hv_nmos w=1u    l=0.5u  $ small, every edge dumps its charge into Cint
XS1PP  TEEP  INPUTN   INP   VDD  sg13_hv_pmos w=1u    l=0.5u  $ with XS2, tracks within 0.35 % at ss_hot
XS1NN  TEEN  INPUT    INN   VSS  sg13_hv_nmos w=1u    l=0.5u  $ matches XS1NP
XS1PN  TEEN  INPUTN   INN   VDD  sg13_hv_pmos w=1u    l=0.5u  $ matches XS1PP

* T-switch outputs
XS2NP  HOLDP SAMPLE   TEEP  VSS  sg13_hv_nmos w=0.8u  l=0.5u  $ its channel charge sets the pedestal
XS2PP  HOLDP SAMPLEN  TEEP  VDD  sg13_hv_pmos w=0.8u  l=0.5u  $ its channel charge sets the pedestal
XS2NN  HOLDN SAMPLE   TEEN  VSS  sg13_hv_nmos w=0.8u  l=0.5u  $ matches XS2NP
XS2PN  HOLDN SAMPLEN  TEEN  VDD  sg13_hv_pmos w=0.8u  l=0.5u  $ matches XS2PP

* charge dummies
* The NMOS and PMOS channel charges cancel in common mode but their
* dependence on the held voltage adds, which gave 9 mV of differential
* pedestal at vd = 0.4 V without dummies. The dummies take the charge back.
* They are 7/8 of the switch, not 1/2, because TEE is left floating by XS1 at
* the same edge and most of the charge of XS2 goes to the hold side.
XDNP   HOLDP SAMPLEN  HOLDP VSS  sg13_hv_nmos w=0.7u  l=0.5u  $ 7/8 of XS2NP
XDPP   HOLDP SAMPLE   HOLDP VDD  sg13_hv_pmos w=0.7u  l=0.5u  $ 7/8 of XS2PP
XDNN   HOLDN SAMPLEN  HOLDN VSS  sg13_hv_nmos w=0.7u  l=0.5u  $ 7/8 of XS2NN
XDPN   HOLDN SAMPLE   HOLDN VDD  sg13_hv_pmos w=0.7u  l=0.5u  $ 7/8 of XS2PN

* T-switch shunts
* A shunt turns off early in the SMP rise and on late in its fall, while the
* series switches turn on late and off early (thresholds about a Vt from the
* mid-supply signal), so INP is never shorted to QUIET within an edge.
XS3NP  TEEP  INPUTN   QUIET VSS  sg13_hv_nmos w=0.5u  l=0.5u  $ only holds TEE, minimum size
XS3PP  TEEP  INPUT    QUIET VDD  sg13_hv_pmos w=0.5u  l=0.5u  $ only holds TEE, minimum size
XS3NN  TEEN  INPUTN   QUIET VSS  sg13_hv_nmos w=0.5u  l=0.5u  $ matches XS3NP
XS3PN  TEEN  INPUT    QUIET VDD  sg13_hv_pmos w=0.5u  l=0.5u  $ matches XS3PP

* hold capacitors
XCHP   HOLDP VSS               cap_cmim w=11.5u l=11.5u    $ 200 fF, bottom plate on VSS
XCHN   HOLDN VSS               cap_cmim w=11.5u l=11.5u    $ 200 fF, bottom plate on VSS

* quiet level
XMQS   QUIET PB    VDD   VDD  sg13_hv_pmos w=1.5u  l=2u    $ 1/10 of a PB unit, 1 uA, on in both states of EN
XMQ1   QUIET QUIET QMID  VSS  sg13_hv_nmos w=2u    l=2u    $ two diodes put QUIET near VDD/2
XMQ2   QMID  QMID  VSS   VSS  sg13_hv_nmos w=2u    l=2u    $ lower diode of the stack

* tail gate switches
XNPASS NGATE EN    NB    VSS  sg13_hv_nmos w=1u    l=0.5u  $ passes NB with EN high
XNOFF  NGATE ENN   VSS   VSS  sg13_hv_nmos w=1u    l=0.5u  $ grounds the NMOS tails with EN low
XPPASS PGATE ENN   PB    VDD  sg13_hv_pmos w=2u    l=0.5u  $ passes PB with EN high
XPOFF  PGATE EN    VDD   VDD  sg13_hv_pmos w=2u    l=0.5u  $ lifts the PMOS tails to VDD with EN low

* pair sources while off
* With EN low the four pair sources are tied to QUIET, the level of the
* holds, so both pairs sit at zero gate drive and no source is left to the
* leakage of two off devices. Such nodes gave no operating point at ss_cold
* in mismatch samples of the model bench.
XSQNP  NSP   ENN   QUIET VSS  sg13_hv_nmos w=0.5u  l=0.5u  $ carries only leakage, minimum size
XSQNN  NSN   ENN   QUIET VSS  sg13_hv_nmos w=0.5u  l=0.5u  $ matches XSQNP
XSQPP  PSP   ENN   QUIET VSS  sg13_hv_nmos w=0.5u  l=0.5u  $ QUIET lies below VDD - Vt, so an NMOS passes it
XSQPN  PSN   ENN   QUIET VSS  sg13_hv_nmos w=0.5u  l=0.5u  $ matches XSQPP

* NMOS pair
* A hold voltage V(INP) - V(INN) above zero steers the NMOS current onto OUTN
* and the PMOS current onto OUTP, which acts as a positive input error of
* stage 1 and moves the amplifier's output Vod up.
XMN1   OUTN  HOLDP NSP   VSS  sg13_hv_nmos w=10u   l=2u    $ moderate inversion, L = 2 um for ro
XMN2   OUTP  HOLDN NSN   VSS  sg13_hv_nmos w=10u   l=2u    $ matches XMN1
XRNS   NSP   NSN   VSS        rppd w=0.5u l=40u            $ 20.7 kohm, 95 % of full current at 0.4 V
XMNTP  NSP   NGATE VSS   VSS  sg13_hv_nmos w=3.5u  l=2u    $ 0.7 NB unit, 7 uA half tail
XMNTN  NSN   NGATE VSS   VSS  sg13_hv_nmos w=3.5u  l=2u    $ 0.7 NB unit, 7 uA half tail

* PMOS pair
* Each PMOS sits in its own n-well tied to its source, which keeps body
* effect out of the headroom at the top of the input range.
XMP1   OUTN  HOLDP PSP   PSP  sg13_hv_pmos w=16u   l=1u    $ moderate inversion, PMOS ro is ample at L = 1 um
XMP2   OUTP  HOLDN PSN   PSN  sg13_hv_pmos w=16u   l=1u    $ matches XMP1
XRPS   PSP   PSN   VSS        rppd w=0.5u l=40u            $ matches XRNS
* The PB unit carries about 5 % more than NB, because the copy that feeds it
* sits at Vds = PB. The PMOS half tails are 2/3 of a unit, not 0.7, so the
* two tails stay equal and the port adds no common-mode current.
XMPTP  PSP   PGATE VDD   VDD  sg13_hv_pmos w=10u   l=2u    $ 2/3 PB unit, 7 uA half tail
XMPTN  PSN   PGATE VDD   VDD  sg13_hv_pmos w=10u   l=2u    $ 2/3 PB unit, 7 uA half tail

.ends ramsense_null
