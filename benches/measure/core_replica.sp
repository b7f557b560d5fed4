* ---------------------------------------------------------------------------
* core_replica.sp    Replica devices on the core mirror gate nets
* ---------------------------------------------------------------------------

* Each replica copies one finger of a mirror diode, with its gate on the
* diode's gate net and its drain held at the same voltage, so it carries the
* diode current over the finger count. Net names survive extraction and the
* split into unit devices, where device names do not. The replicas run from a
* copy of the die supply, so the supply current seen by the board stays that
* of ramsense alone.
ERSUP  rsup  0 vdd 0 1

* A gate net that the netlist lacks would float. The 1 Gohm ties hold such a
* net at a rail, so its replica reads zero and the guard fails the run, while
* a real diode net loses about 2 nA. The loops bench breaks the CMC2 wire
* outside the amplifier, so there the pull-down net is such a net.
RRS1A  xdut.xamp.xs1.ta rsup 1g
RRS1B  xdut.xamp.xs1.tb rsup 1g
RRS2A  xdut.xamp.xs2.ta rsup 1g
RRS2B  xdut.xamp.xs2.tb rsup 1g
RRPG   xdut.xamp.cmc2   0    1g

* stage-1 diodes M7A and M7B, one finger of four
XRS1A  rd1a  xdut.xamp.xs1.ta rsup rsup sg13_hv_pmos w=13u   l=1u   ng=1
XRS1B  rd1b  xdut.xamp.xs1.tb rsup rsup sg13_hv_pmos w=13u   l=1u   ng=1
VRS1A  rd1a  rh1a 0
VRS1B  rd1b  rh1b 0
ERS1A  rh1a  0 xdut.xamp.xs1.ta 0 1
ERS1B  rh1b  0 xdut.xamp.xs1.tb 0 1

* stage-2 diodes M7A and M7B, one finger of two
XRS2A  rd2a  xdut.xamp.xs2.ta rsup rsup sg13_hv_pmos w=19.5u l=0.5u ng=1
XRS2B  rd2b  xdut.xamp.xs2.tb rsup rsup sg13_hv_pmos w=19.5u l=0.5u ng=1
VRS2A  rd2a  rh2a 0
VRS2B  rd2b  rh2b 0
ERS2A  rh2a  0 xdut.xamp.xs2.ta 0 1
ERS2B  rh2b  0 xdut.xamp.xs2.tb 0 1

* stage-2 CMFB pull-downs M12A and M12B, one finger of 17, drains at the outputs
XRPA   rpa   xdut.xamp.cmc2 0 0 sg13_hv_nmos w=5u l=2u ng=1
XRPB   rpb   xdut.xamp.cmc2 0 0 sg13_hv_nmos w=5u l=2u ng=1
VRPA   rha   rpa  0
VRPB   rhb   rpb  0
ERPA   rha   0 outp 0 1
ERPB   rhb   0 outn 0 1
