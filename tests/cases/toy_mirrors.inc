* ---------------------------------------------------------------------------
* toy_mirrors.inc    Mirror diodes at known currents, named as in ramsense
* ---------------------------------------------------------------------------
* A case sets .param i1a i1b i2a i2b ipd, places toy_top as XDUT and feeds vdd. The nets carry the
* names that the replicas read (xdut.xamp.xs1.ta and so on), and each diode
* has the size of the one it stands for, so it carries exactly its source.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt

.subckt toy_stage1 VDD
XM7A TA TA VDD VDD sg13_hv_pmos w=52u l=1u ng=4
XM7B TB TB VDD VDD sg13_hv_pmos w=52u l=1u ng=4
ITA  TA 0 {i1a}
ITB  TB 0 {i1b}
.ends toy_stage1

.subckt toy_stage2 VDD
XM7A TA TA VDD VDD sg13_hv_pmos w=39u l=0.5u ng=2
XM7B TB TB VDD VDD sg13_hv_pmos w=39u l=0.5u ng=2
ITA  TA 0 {i2a}
ITB  TB 0 {i2b}
.ends toy_stage2

* The outputs sit on the control line, so a pull-down replica sees the
* diode's own drain voltage.
.subckt toy_amp VDD OUTP OUTN
XS1  VDD toy_stage1
XS2  VDD toy_stage2
XNC  CMC2 CMC2 0 0 sg13_hv_nmos w=85u l=2u ng=17
ICMC VDD CMC2 {ipd}
VTP  OUTP CMC2 0
VTN  OUTN CMC2 0
.ends toy_amp

.subckt toy_top VDD OUTP OUTN
XAMP VDD OUTP OUTN toy_amp
.ends toy_top
