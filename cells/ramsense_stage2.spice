* ---------------------------------------------------------------------------
* ramsense_stage2.spice    Output stage with Miller compensation
* ---------------------------------------------------------------------------

.subckt ramsense_stage2 VDD VSS INP INN OUTP OUTN PB NB CMC

* level-shift followers
XM1A VSS INP UP  UP  sg13_hv_pmos w=39u l=1u ng=4   $ 30 uA, Vov about 0.25 V
XM1B VSS INN UN  UN  sg13_hv_pmos w=39u l=1u ng=4   $ matches M1A
XM2A VDD INP DP  VSS sg13_hv_nmos w=12u l=1u ng=2   $ 30 uA, Vov about 0.25 V
XM2B VDD INN DN  VSS sg13_hv_nmos w=12u l=1u ng=2   $ matches M2A

* follower bias
XM5A UP  PB  VDD VDD sg13_hv_pmos w=45u l=2u ng=3   $ 3 x PB unit, 30 uA
XM5B UN  PB  VDD VDD sg13_hv_pmos w=45u l=2u ng=3   $ 3 x PB unit, 30 uA
XM6A DP  NB  VSS VSS sg13_hv_nmos w=15u l=2u ng=3   $ 3 x NB unit, 30 uA
XM6B DN  NB  VSS VSS sg13_hv_nmos w=15u l=2u ng=3   $ 3 x NB unit, 30 uA

* cross-coupled core
XM3A TA  UP  SA  VSS sg13_hv_nmos w=18u l=0.5u ng=4 $ 60 uA, 1.5x the stage-1 core
XM4B BA  DN  SA  SA  sg13_hv_pmos w=48u l=0.5u ng=4 $ own well on SA
XM3B TB  UN  SB  VSS sg13_hv_nmos w=18u l=0.5u ng=4 $ 60 uA class-AB branch B
XM4A BB  DP  SB  SB  sg13_hv_pmos w=48u l=0.5u ng=4 $ own well on SB

* PMOS mirrors, k2 = 3
* Short L keeps the mirror pole near 400 MHz with the 3x output on the same gate line.
XM7A  TA   TA  VDD VDD sg13_hv_pmos w=39u  l=0.5u ng=2  $ 60 uA diode
XM7B  TB   TB  VDD VDD sg13_hv_pmos w=39u  l=0.5u ng=2  $ matches M7A
XM9A  OUTP TA  VDD VDD sg13_hv_pmos w=117u l=0.5u ng=6  $ 3 x M7A, 180 uA up
XM9B  OUTN TB  VDD VDD sg13_hv_pmos w=117u l=0.5u ng=6  $ 3 x M7B

* cascoded NMOS mirrors, k2 = 3
* The output sits near 0.55 x VDD while the diode sits at one Vgs, and the
* short-L NMOS would then pull about 15 uA more than its PMOS partner pushes, which
* is most of what CMFB2 can correct. The low-voltage cascode holds every mirror
* drain near 0.4 V, so the two halves match and the common-mode error stays small.
XM13A BA   VNC YA  VSS sg13_hv_nmos w=40u  l=0.5u ng=4  $ input cascode, Vds about 0.4 V
XM13B BB   VNC YB  VSS sg13_hv_nmos w=40u  l=0.5u ng=4  $ matches M13A
XM8A  YA   BA  VSS VSS sg13_hv_nmos w=20u  l=0.5u ng=2  $ 60 uA diode, gate on BA
XM8B  YB   BB  VSS VSS sg13_hv_nmos w=20u  l=0.5u ng=2  $ matches M8A
XM14B OUTP VNC ZB  VSS sg13_hv_nmos w=120u l=0.5u ng=12 $ 3 x M13A
XM10B ZB   BB  VSS VSS sg13_hv_nmos w=60u  l=0.5u ng=6  $ 3 x M8B, 180 uA down
XM14A OUTN VNC ZA  VSS sg13_hv_nmos w=120u l=0.5u ng=12 $ 3 x M13A
XM10A ZA   BA  VSS VSS sg13_hv_nmos w=60u  l=0.5u ng=6  $ 3 x M8A

* cascode gate line
XM15 VNC PB  VDD VDD sg13_hv_pmos w=15u l=2u ng=1   $ 10 uA, 1 x PB unit
XM16 VNC VNC VSS VSS sg13_hv_nmos w=1u  l=2u ng=1   $ W/L 0.5 puts VNC near 1.2 V

* common-mode pull-ups and steered pull-downs
* Icm is twice the plan's 40 uA. The CMFB2 loop transconductance scales with the
* pull-down current at balance, and at 40 uA the output common mode spread over
* mismatch (stage-2 mirror error of a few uA at about 4 mV/uA) came near 50 mV.
XM11A OUTP PB  VDD VDD sg13_hv_pmos w=120u l=2u ng=8 $ Icm = 80 uA, 8 x PB unit
XM11B OUTN PB  VDD VDD sg13_hv_pmos w=120u l=2u ng=8 $ Icm = 80 uA
XM12A OUTP CMC VSS VSS sg13_hv_nmos w=85u l=2u ng=17 $ 0.85 x the CMC diode, about 68 uA at balance
XM12B OUTN CMC VSS VSS sg13_hv_nmos w=85u l=2u ng=17 $ matches M12A

* Miller compensation, crossed to the inverting input
XRZA OUTN MA VSS rppd w=2u l=9.8u b=0               $ Rz about 1.3 kOhm, LHP zero near 50 MHz
XCCA INP  MA cap_cmim w=36.5u l=36.5u               $ Cc about 2 pF
XRZB OUTP MB VSS rppd w=2u l=9.8u b=0               $ matches XRZA
XCCB INN  MB cap_cmim w=36.5u l=36.5u               $ matches XCCA
.ends ramsense_stage2
