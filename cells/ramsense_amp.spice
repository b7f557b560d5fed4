* ---------------------------------------------------------------------------
* ramsense_amp.spice    Two-stage amplifier with both CMFB loops
* ---------------------------------------------------------------------------

.subckt ramsense_amp VDD VSS INP INN OUTP OUTN PB NB VCM1 VOCM MIDP MIDN

* input stage
XS1  VDD VSS INP INN MIDP MIDN PB NB CMC1 ramsense_stage1
XC1  VDD VSS MIDP MIDN VCM1 NB CMC1       ramsense_cmfb1

* output stage
XS2  VDD VSS MIDP MIDN OUTP OUTN PB NB CMC2 ramsense_stage2
XC2  VDD VSS OUTP OUTN VOCM NB CMC2       ramsense_cmfb2

.ends ramsense_amp
