* ---------------------------------------------------------------------------
* ramsense_watchdog.spice    Clock watchdog on the chopper phases
* ---------------------------------------------------------------------------

.subckt ramsense_watchdog VDD VSS PHA PHB ENIN EN ENN PB PHAG PHAGN PHBG PHBGN

* phase timers
* Each capacitor charges from a PB copy while its phase is low and is
* emptied while it is high. The longest low time of either phase is five
* slots, 1.67 us at DIV 3 and 24 MHz, so the timeout of about 3 us never
* fires on a running clock, and a stopped clock drops EN within 4 us.
XMCA  TIMA PB   VDD  VDD  sg13_hv_pmos w=1u   l=2u             $ 1/15 of a PB unit, about 0.67 uA
XMCB  TIMB PB   VDD  VDD  sg13_hv_pmos w=1u   l=2u             $ matches XMCA
XCA   TIMA VSS       cap_cmim     w=28u  l=28u                 $ 1.2 pF, to VDD/2 in about 3 us
XCB   TIMB VSS       cap_cmim     w=28u  l=28u                 $ matches XCA
XMRA  TIMA PHB  VSS  VSS  sg13_hv_nmos w=1u   l=0.45u          $ empties 1.2 pF within a 31 ns slot
XMRB  TIMB PHA  VSS  VSS  sg13_hv_nmos w=1u   l=0.45u          $ matches XMRA

* timer thresholds
XIAN  LIVEA TIMA VSS VSS  sg13_hv_nmos w=0.5u l=0.45u          $ minimum inverter, trips near VDD/2
XIAP  LIVEA TIMA VDD VDD  sg13_hv_pmos w=1.2u l=0.45u          $ about 2.5x the NMOS
XIBN  LIVEB TIMB VSS VSS  sg13_hv_nmos w=0.5u l=0.45u          $ matches XIAN
XIBP  LIVEB TIMB VDD VDD  sg13_hv_pmos w=1.2u l=0.45u          $ matches XIAP

* enable gate, ENN = not (ENIN and LIVEA and LIVEB)
XGN1  ENN  ENIN  G1   VSS sg13_hv_nmos w=1.5u l=0.45u          $ three in series, 3x the inverter NMOS
XGN2  G1   LIVEA G2   VSS sg13_hv_nmos w=1.5u l=0.45u          $ three in series
XGN3  G2   LIVEB VSS  VSS sg13_hv_nmos w=1.5u l=0.45u          $ three in series
XGP1  ENN  ENIN  VDD  VDD sg13_hv_pmos w=1.2u l=0.45u          $ one of three in parallel
XGP2  ENN  LIVEA VDD  VDD sg13_hv_pmos w=1.2u l=0.45u          $ one of three in parallel
XGP3  ENN  LIVEB VDD  VDD sg13_hv_pmos w=1.2u l=0.45u          $ one of three in parallel

* output driver
XEN   EN   ENN  VSS  VSS  sg13_hv_nmos w=1u   l=0.45u          $ drives the reset and tail switches
XEP   EN   ENN  VDD  VDD  sg13_hv_pmos w=2.5u l=0.4u           $ about 2.5x the NMOS

* gated phases for the modulator
* With EN low the aux inputs are held at VCM, so a modulator left closed by a
* stopped clock would join both virtual grounds to VCM1. The modulator
* therefore takes each phase through EN, and opens whenever EN is low.
XPAN1 PHAGN PHA  GA   VSS sg13_hv_nmos w=2u   l=0.45u          $ NAND of PHA and EN, two in series
XPAN2 GA    EN   VSS  VSS sg13_hv_nmos w=2u   l=0.45u          $ NAND of PHA and EN, two in series
XPAP1 PHAGN PHA  VDD  VDD sg13_hv_pmos w=2.5u l=0.4u           $ one of two in parallel
XPAP2 PHAGN EN   VDD  VDD sg13_hv_pmos w=2.5u l=0.4u           $ one of two in parallel
XPAIN PHAG  PHAGN VSS VSS sg13_hv_nmos w=1u   l=0.45u          $ drives the modulator gates of phase A
XPAIP PHAG  PHAGN VDD VDD sg13_hv_pmos w=2.5u l=0.4u           $ about 2.5x the NMOS
XPBN1 PHBGN PHB  GB   VSS sg13_hv_nmos w=2u   l=0.45u          $ matches XPAN1
XPBN2 GB    EN   VSS  VSS sg13_hv_nmos w=2u   l=0.45u          $ matches XPAN2
XPBP1 PHBGN PHB  VDD  VDD sg13_hv_pmos w=2.5u l=0.4u           $ matches XPAP1
XPBP2 PHBGN EN   VDD  VDD sg13_hv_pmos w=2.5u l=0.4u           $ matches XPAP2
XPBIN PHBG  PHBGN VSS VSS sg13_hv_nmos w=1u   l=0.45u          $ matches XPAIN
XPBIP PHBG  PHBGN VDD VDD sg13_hv_pmos w=2.5u l=0.4u           $ matches XPAIP

.ends ramsense_watchdog
