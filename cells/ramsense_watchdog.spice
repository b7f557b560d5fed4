* ---------------------------------------------------------------------------
* ramsense_watchdog.spice    Clock watchdog on the chopper phases
* ---------------------------------------------------------------------------

.subckt ramsense_watchdog VDD VSS PHA PHB ENIN EN ENN PB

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

.ends ramsense_watchdog
