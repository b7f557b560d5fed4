* ---------------------------------------------------------------------------
* ramsense_feedback.spice    Transimpedance feedback network
* ---------------------------------------------------------------------------

.subckt ramsense_feedback IINP IINN OUTP OUTN VSS

* Rf sets the transimpedance. OUTN returns to IINP because both stages are
* non-inverting from INP to OUTP. Each side is four straight units in
* series, 10.0 kohm in all at four times the area of a 2 um by 77.2 um
* resistor, because Rf mismatch is not nulled by the chopped loop.
XRFP1  IINP  RFP1  VSS  rppd      w=4u l=38.35u b=0     $ 2.5 kohm, quarter of Rf
XRFP2  RFP1  RFP2  VSS  rppd      w=4u l=38.35u b=0     $ 2.5 kohm, quarter of Rf
XRFP3  RFP2  RFP3  VSS  rppd      w=4u l=38.35u b=0     $ 2.5 kohm, quarter of Rf
XRFP4  RFP3  OUTN  VSS  rppd      w=4u l=38.35u b=0     $ 2.5 kohm, quarter of Rf
XRFN1  IINN  RFN1  VSS  rppd      w=4u l=38.35u b=0     $ matches XRFP1
XRFN2  RFN1  RFN2  VSS  rppd      w=4u l=38.35u b=0     $ matches XRFP2
XRFN3  RFN2  RFN3  VSS  rppd      w=4u l=38.35u b=0     $ matches XRFP3
XRFN4  RFN3  OUTP  VSS  rppd      w=4u l=38.35u b=0     $ matches XRFP4

* Cf with Rf and the input capacitance sets the closed-loop bandwidth. The
* kit's first cap_cmim node is the top plate, so the inputs come first and
* the bottom plates, with their parasitic, sit on the outputs.
XCFP1  IINP  OUTN       cap_cmim  w=22.33u l=22.33u     $ 0.75 pF, half of Cf
XCFP2  IINP  OUTN       cap_cmim  w=22.33u l=22.33u     $ 0.75 pF, half of Cf
XCFN1  IINN  OUTP       cap_cmim  w=22.33u l=22.33u     $ matches XCFP1
XCFN2  IINN  OUTP       cap_cmim  w=22.33u l=22.33u     $ matches XCFP2

.ends ramsense_feedback
