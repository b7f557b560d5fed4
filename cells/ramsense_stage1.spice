* ---------------------------------------------------------------------------
* ramsense_stage1.spice    Input stage, source cross-coupled core
* ---------------------------------------------------------------------------

.subckt ramsense_stage1 VDD VSS INP INN OUTP OUTN PB NB CMC

* level-shift followers
* Each PMOS sits in its own n-well tied to its source, so body effect stays out of
* the translinear loop on the PMOS side.
XM1A VSS INP UP  UP  sg13_hv_pmos w=26u l=1u ng=4   $ 20 uA, Vov about 0.25 V
XM1B VSS INN UN  UN  sg13_hv_pmos w=26u l=1u ng=4   $ matches M1A
XM2A VDD INP DP  VSS sg13_hv_nmos w=8u  l=1u ng=2   $ 20 uA, Vov about 0.25 V
XM2B VDD INN DN  VSS sg13_hv_nmos w=8u  l=1u ng=2   $ matches M2A

* follower bias
XM5A UP  PB  VDD VDD sg13_hv_pmos w=30u l=2u ng=2   $ 2 x PB unit, 20 uA
XM5B UN  PB  VDD VDD sg13_hv_pmos w=30u l=2u ng=2   $ 2 x PB unit, 20 uA
XM6A DP  NB  VSS VSS sg13_hv_nmos w=10u l=2u ng=2   $ 2 x NB unit, 20 uA
XM6B DN  NB  VSS VSS sg13_hv_nmos w=10u l=2u ng=2   $ 2 x NB unit, 20 uA

* cross-coupled core
* M3 carries about 0.12 V more threshold than M2 (source near 1.5 V on the substrate),
* so the core is 6x the follower W/L in place of 2x to land at 40 uA.
XM3A TA  UP  SA  VSS sg13_hv_nmos w=12u l=0.5u ng=4 $ 40 uA class-AB branch A
XM4B BA  DN  SA  SA  sg13_hv_pmos w=32u l=0.5u ng=4 $ own well on SA
XM3B TB  UN  SB  VSS sg13_hv_nmos w=12u l=0.5u ng=4 $ 40 uA class-AB branch B
XM4A BB  DP  SB  SB  sg13_hv_pmos w=32u l=0.5u ng=4 $ own well on SB

* mirror inputs
XM7A TA  TA  VDD VDD sg13_hv_pmos w=52u l=1u ng=4   $ gm/Id about 8, pole above 150 MHz
XM7B TB  TB  VDD VDD sg13_hv_pmos w=52u l=1u ng=4   $ matches M7A
XM8A BA  BA  VSS VSS sg13_hv_nmos w=27u l=1u ng=2   $ gm/Id about 10
XM8B BB  BB  VSS VSS sg13_hv_nmos w=27u l=1u ng=2   $ matches M8A

* push-pull outputs, k1 = 1
XM9A  OUTP TA VDD VDD sg13_hv_pmos w=52u l=1u ng=4  $ copies branch A up
XM10B OUTP BB VSS VSS sg13_hv_nmos w=27u l=1u ng=2  $ copies branch B down
XM9B  OUTN TB VDD VDD sg13_hv_pmos w=52u l=1u ng=4  $ copies branch B up
XM10A OUTN BA VSS VSS sg13_hv_nmos w=27u l=1u ng=2  $ copies branch A down

* common-mode pull-ups and steered pull-downs
XM11A OUTP PB  VDD VDD sg13_hv_pmos w=15u l=2u ng=1 $ Icm = 10 uA, 1 x PB unit
XM11B OUTN PB  VDD VDD sg13_hv_pmos w=15u l=2u ng=1 $ Icm = 10 uA
XM12A OUTP CMC VSS VSS sg13_hv_nmos w=5u  l=2u ng=1 $ copies the CMFB1 sense current 1:1
XM12B OUTN CMC VSS VSS sg13_hv_nmos w=5u  l=2u ng=1 $ copies the CMFB1 sense current 1:1

.ends ramsense_stage1
