* ---------------------------------------------------------------------------
* ramsense_bias.spice    Bias mirrors and reference divider
* ---------------------------------------------------------------------------

.subckt ramsense_bias VDD VSS IBIAS PB NB VCM1 VOCM

* NB reference
* IBIAS and NB are separate ports, so a short rppd strap joins them.
* It drops about 8 mV at 10 uA and carries no other current.
XRSTRAP  IBIAS NB    VSS  rppd         w=2u  l=6u                 $ about 0.8 kohm
XMNREF   NB    NB    VSS  VSS  sg13_hv_nmos w=5u  l=2u  ng=1      $ 10 uA unit, IC about 3

* PB reference
XMNCOPY  PB    NB    VSS  VSS  sg13_hv_nmos w=5u  l=2u  ng=1      $ one NB unit, 10 uA
XMPREF   PB    PB    VDD  VDD  sg13_hv_pmos w=15u l=2u  ng=1      $ 10 uA unit, IC about 3

* RF bypass
* Both diodes show about 13 kohm (1/gm) at 10 uA. At 100 MHz each 3 pF cap is
* about 0.5 kohm, so the gate line holds its Vgs while the supply moves.
* The kit's generator draws cap_cmim up to 30 um a side, so each capacitor
* is four square units in parallel.
XCPB1    PB    VDD        cap_cmim     w=22.4u l=22.4u            $ 3.1 pF in four units, bottom plate on VDD
XCPB2    PB    VDD        cap_cmim     w=22.4u l=22.4u            $ 3.1 pF in four units
XCPB3    PB    VDD        cap_cmim     w=22.4u l=22.4u            $ 3.1 pF in four units
XCPB4    PB    VDD        cap_cmim     w=22.4u l=22.4u            $ 3.1 pF in four units
XCNB1    NB    VSS        cap_cmim     w=22.4u l=22.4u            $ 3.1 pF in four units, bottom plate on VSS
XCNB2    NB    VSS        cap_cmim     w=22.4u l=22.4u            $ 3.1 pF in four units
XCNB3    NB    VSS        cap_cmim     w=22.4u l=22.4u            $ 3.1 pF in four units
XCNB4    NB    VSS        cap_cmim     w=22.4u l=22.4u            $ 3.1 pF in four units

* Reference divider
* Twenty equal rhigh units (9 upper, 1 middle, 10 lower) set the taps at
* exactly 0.55 and 0.50 of VDD at every resistor corner. About 328 kohm total.
XRU1     VDD     upper1  VSS  rhigh  w=1u l=11u                   $ 16.4 kohm unit
XRU2     upper1  upper2  VSS  rhigh  w=1u l=11u                   $ same unit, so the taps track
XRU3     upper2  upper3  VSS  rhigh  w=1u l=11u                   $ same unit, so the taps track
XRU4     upper3  upper4  VSS  rhigh  w=1u l=11u                   $ same unit, so the taps track
XRU5     upper4  upper5  VSS  rhigh  w=1u l=11u                   $ same unit, so the taps track
XRU6     upper5  upper6  VSS  rhigh  w=1u l=11u                   $ same unit, so the taps track
XRU7     upper6  upper7  VSS  rhigh  w=1u l=11u                   $ same unit, so the taps track
XRU8     upper7  upper8  VSS  rhigh  w=1u l=11u                   $ same unit, so the taps track
XRU9     upper8  ocm_tap VSS  rhigh  w=1u l=11u                   $ same unit, so the taps track
XRM1     ocm_tap cm1_tap VSS  rhigh  w=1u l=11u                   $ same unit, so the taps track
XRL1     cm1_tap lower1  VSS  rhigh  w=1u l=11u                   $ same unit, so the taps track
XRL2     lower1  lower2  VSS  rhigh  w=1u l=11u                   $ same unit, so the taps track
XRL3     lower2  lower3  VSS  rhigh  w=1u l=11u                   $ same unit, so the taps track
XRL4     lower3  lower4  VSS  rhigh  w=1u l=11u                   $ same unit, so the taps track
XRL5     lower4  lower5  VSS  rhigh  w=1u l=11u                   $ same unit, so the taps track
XRL6     lower5  lower6  VSS  rhigh  w=1u l=11u                   $ same unit, so the taps track
XRL7     lower6  lower7  VSS  rhigh  w=1u l=11u                   $ same unit, so the taps track
XRL8     lower7  lower8  VSS  rhigh  w=1u l=11u                   $ same unit, so the taps track
XRL9     lower8  lower9  VSS  rhigh  w=1u l=11u                   $ same unit, so the taps track
XRL10    lower9  VSS     VSS  rhigh  w=1u l=11u                   $ same unit, so the taps track

* Tap filters
* Each tap has about 82 kohm of its own source resistance, plus 195 kohm in
* series and 2 pF: about 290 kHz at tt, and 100 kHz to 1 MHz over every
* resistor, capacitor and temperature corner. The taps feed gates only.
XRFOCM   ocm_tap VOCM    VSS  rhigh  w=1u l=21u b=5               $ 195 kohm
XCFOCM1  VOCM    VSS          cap_cmim w=18.1u l=18.1u            $ 2.0 pF in four units
XCFOCM2  VOCM    VSS          cap_cmim w=18.1u l=18.1u            $ 2.0 pF in four units
XCFOCM3  VOCM    VSS          cap_cmim w=18.1u l=18.1u            $ 2.0 pF in four units
XCFOCM4  VOCM    VSS          cap_cmim w=18.1u l=18.1u            $ 2.0 pF in four units
XRFCM1   cm1_tap VCM1    VSS  rhigh  w=1u l=21u b=5               $ 195 kohm
XCFCM11  VCM1    VSS          cap_cmim w=18.1u l=18.1u            $ 2.0 pF in four units
XCFCM12  VCM1    VSS          cap_cmim w=18.1u l=18.1u            $ 2.0 pF in four units
XCFCM13  VCM1    VSS          cap_cmim w=18.1u l=18.1u            $ 2.0 pF in four units
XCFCM14  VCM1    VSS          cap_cmim w=18.1u l=18.1u            $ 2.0 pF in four units

.ends ramsense_bias
