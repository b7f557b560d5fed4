* ---------------------------------------------------------------------------
* ramsense_null_loop.spice    Chopped offset null loop
* ---------------------------------------------------------------------------

.subckt ramsense_null_loop VDD VSS VDDD INP INN MIDP MIDN PB NB VCM
+ PHA_IN PHB_IN DMA_IN DMB_IN SMP_IN EN_IN

* level shifters
XLPHA VDD VSS VDDD PHA_IN PHA PHAN ramsense_levelup
XLPHB VDD VSS VDDD PHB_IN PHB PHBN ramsense_levelup
XLDMA VDD VSS VDDD DMA_IN DMA DMAN ramsense_levelup
XLDMB VDD VSS VDDD DMB_IN DMB DMBN ramsense_levelup
XLSMP VDD VSS VDDD SMP_IN SMP SMPN ramsense_levelup
XLEN  VDD VSS VDDD EN_IN  ENL ENLN ramsense_levelup

* watchdog
XWD   VDD VSS PHA PHB ENL EN ENN PB PHAG PHAGN PHBG PHBGN ramsense_watchdog

* chopped path
XMOD  VDD VSS INP INN CHP CHN PHAG PHAGN PHBG PHBGN ramsense_modulator
XAUX  VDD VSS CHP CHN INTP INTN DMA DMAN DMB DMBN EN ENN PB NB VCM ramsense_aux
XNUL  VDD VSS INTP INTN MIDP MIDN SMP SMPN EN ENN PB NB ramsense_null

.ends ramsense_null_loop
