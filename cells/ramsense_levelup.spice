* ---------------------------------------------------------------------------
* ramsense_levelup.spice    VDDD to VDD level shifter
* ---------------------------------------------------------------------------

.subckt ramsense_levelup VDD VSS VDDD IN OUT OUTN

* input inverter on the logic supply
XMIN  INB  IN   VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u          $ stdcell inv_1 size
XMIP  INB  IN   VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u          $ stdcell inv_1 size

* pull-downs and latch
* The pull-downs see about 1.08 V of gate drive at the slow corner, so they
* are wide and the latch PMOS long, which lets them flip the latch at 3.6 V.
XMDX  X    IN   VSS  VSS  sg13_hv_nmos w=4u   l=0.45u           $ 10x the latch strength at ss, VDDD 1.08 V
XMDY  Y    INB  VSS  VSS  sg13_hv_nmos w=4u   l=0.45u           $ matches XMDX
XMLX  X    Y    VDD  VDD  sg13_hv_pmos w=0.5u l=1u              $ weak latch, holds X
XMLY  Y    X    VDD  VDD  sg13_hv_pmos w=0.5u l=1u              $ weak latch, holds Y

* low output without VDDD
* With VDDD absent, XMV is off, XMW pulls ZERO up, and XMZ drags Y low
* through the weak latch, so X sits high and OUT low. With VDDD present
* XMV holds ZERO near VSS and XMZ is off.
XMV   ZERO VDDD VSS  VSS  sg13_hv_nmos w=1u   l=0.45u           $ sinks well above 1 uA at 1.08 V
XMW   ZERO VSS  VDD  VDD  sg13_hv_pmos w=0.3u l=20u            $ long and narrow, about 1 uA at 3.6 V
XMZ   Y    ZERO VSS  VSS  sg13_hv_nmos w=2u   l=0.45u           $ beats the weak latch PMOS

* logic supply decoupling
* Without it the 1 pF pin capacitance and the 1 nH pin ring near 5 GHz with
* a Q above 100 at every logic edge. The series rppd damps the six units
* together (about 9 pF behind 10 ohm) against the pin inductance.
XCDD  VDDD DAMP      cap_cmim     w=30u  l=30u                 $ 1.5 pF, one sixth of the logic-supply decoupling
XRDD  DAMP VSS  VSS  rppd         w=4u   l=1u                  $ about 60 ohm, six in parallel match sqrt(1 nH / 9 pF)

* supply decoupling
* The output buffers of the six shifters switch the chopper's gates from
* VDD, and each edge rang the 1 nH pin against the die capacitance by up to
* 200 mV, which moved the output common mode by 25 mV once a chop period.
* The six units together put about 18 pF behind 8 ohm on VDD.
XCDA  VDD  DAMPA     cap_cmim     w=30u  l=30u                 $ 1.5 pF, one twelfth of the supply decoupling
XCDB  VDD  DAMPA     cap_cmim     w=30u  l=30u                 $ 1.5 pF, one twelfth of the supply decoupling
XRDA  DAMPA VSS VSS  rppd         w=5.5u l=1u                  $ about 45 ohm, six in parallel match sqrt(1 nH / 18 pF)

* output buffers
* OUT follows X through one inverter and OUTN through two, so the skew is
* one inverter delay. A dummy inverter on Y matches the load on X.
XBXN  OUT  X    VSS  VSS  sg13_hv_nmos w=1u   l=0.45u           $ drives the switch gates of one control
XBXP  OUT  X    VDD  VDD  sg13_hv_pmos w=2.5u l=0.4u            $ about 2.5x the NMOS for equal edges
XBON  OUTN OUT  VSS  VSS  sg13_hv_nmos w=1u   l=0.45u           $ same as the OUT buffer
XBOP  OUTN OUT  VDD  VDD  sg13_hv_pmos w=2.5u l=0.4u            $ same as the OUT buffer
XBYN  YD   Y    VSS  VSS  sg13_hv_nmos w=1u   l=0.45u           $ dummy, load on Y equals that on X
XBYP  YD   Y    VDD  VDD  sg13_hv_pmos w=2.5u l=0.4u            $ dummy

.ends ramsense_levelup
