* ---------------------------------------------------------------------------
* ramsense.spice    Transimpedance amplifier, top level
* ---------------------------------------------------------------------------

.subckt ramsense VDD VSS IINP IINN OUTP OUTN IBIAS
+ VDDD PHA PHB DMA DMB SMP EN

XAMP  VDD VSS IINP IINN OUTP OUTN PB NB VCM1 VOCM MIDP MIDN ramsense_amp
XFB   IINP IINN OUTP OUTN VSS                              ramsense_feedback
XBIAS VDD VSS IBIAS PB NB VCM1 VOCM                        ramsense_bias

* offset null, off while EN is low
* It comes last, so the mismatch samples draw the same values for every
* block above as before it was added.
XNL   VDD VSS VDDD IINP IINN MIDP MIDN PB NB VCM1 PHA PHB DMA DMB SMP EN ramsense_null_loop

.ends ramsense
