* ---------------------------------------------------------------------------
* ramsense_modulator.spice    Input chopper on the virtual grounds
* ---------------------------------------------------------------------------

.subckt ramsense_modulator VDD VSS INP INN OUTP OUTN PHA PHAN PHB PHBN

* phase A, straight
XSAP  INP  PHA  OUTP VSS sg13_hv_nmos w=2u l=0.5u ng=1  $ about 2 kohm with the PMOS at 3.0 V
XSAPP INP  PHAN OUTP VDD sg13_hv_pmos w=4u l=0.5u ng=1  $ channel charge near the NMOS one
XSAN  INN  PHA  OUTN VSS sg13_hv_nmos w=2u l=0.5u ng=1
XSANP INN  PHAN OUTN VDD sg13_hv_pmos w=4u l=0.5u ng=1

* phase B, crossed
XSBP  INP  PHB  OUTN VSS sg13_hv_nmos w=2u l=0.5u ng=1
XSBPP INP  PHBN OUTN VDD sg13_hv_pmos w=4u l=0.5u ng=1
XSBN  INN  PHB  OUTP VSS sg13_hv_nmos w=2u l=0.5u ng=1
XSBNP INN  PHBN OUTP VDD sg13_hv_pmos w=4u l=0.5u ng=1

* dummies on the virtual grounds
* Each is half a switch with drain and source shorted, driven by the complement,
* so it takes back the channel charge that its switch leaves on the input side.
XDAP  INP  PHAN INP  VSS sg13_hv_nmos w=1u l=0.5u ng=1
XDAPP INP  PHA  INP  VDD sg13_hv_pmos w=2u l=0.5u ng=1
XDAN  INN  PHAN INN  VSS sg13_hv_nmos w=1u l=0.5u ng=1
XDANP INN  PHA  INN  VDD sg13_hv_pmos w=2u l=0.5u ng=1
XDBP  INP  PHBN INP  VSS sg13_hv_nmos w=1u l=0.5u ng=1
XDBPP INP  PHB  INP  VDD sg13_hv_pmos w=2u l=0.5u ng=1
XDBN  INN  PHBN INN  VSS sg13_hv_nmos w=1u l=0.5u ng=1
XDBNP INN  PHB  INN  VDD sg13_hv_pmos w=2u l=0.5u ng=1

.ends ramsense_modulator
