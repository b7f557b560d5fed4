* ---------------------------------------------------------------------------
* ramsense_feedback.spice    Transimpedance feedback network
* ---------------------------------------------------------------------------

.subckt ramsense_feedback IINP IINN OUTP OUTN VSS

* Rf sets the transimpedance. OUTN returns to IINP because both stages are
* non-inverting from INP to OUTP.
XRFP IINP OUTN VSS rppd w=2u l=77.2u b=0             $ 10.0 kohm, wide for matching
XRFN IINN OUTP VSS rppd w=2u l=77.2u b=0             $ matches XRFP

* Cf with Rf and the input capacitance sets the closed-loop bandwidth.
XCFP OUTN IINP cap_cmim w=31.6u l=31.6u              $ 1.5 pF, bottom plate on the output
XCFN OUTP IINN cap_cmim w=31.6u l=31.6u              $ matches XCFP

.include wires/ramsense_feedback.wires.spice
.ends ramsense_feedback
