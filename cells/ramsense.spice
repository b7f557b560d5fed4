* ---------------------------------------------------------------------------
* ramsense.spice    Transimpedance amplifier, top level
* ---------------------------------------------------------------------------

.subckt ramsense VDD VSS IINP IINN OUTP OUTN IBIAS

XAMP  VDD VSS IINP IINN OUTP OUTN PB NB VCM1 VOCM ramsense_amp
XFB   IINP IINN OUTP OUTN VSS                    ramsense_feedback
XBIAS VDD VSS IBIAS PB NB VCM1 VOCM              ramsense_bias

.ends ramsense
