* ---------------------------------------------------------------------------
* side_replica.sp    Replica of the CMFB1 side load
* ---------------------------------------------------------------------------

* One unit of the two side diodes XPS1 and XPS2 of ramsense_cmfb1, gate on
* the SIDE net and drain held at it, so it carries half the side current.
* A SIDE net that the netlist lacks is held at the supply, and the replica
* reads zero.
RRSIDE  xdut.xamp.xc1.side rsup 1g
XRSIDE  rside xdut.xamp.xc1.side rsup rsup sg13_hv_pmos w=2u l=0.8u
VRSIDE  rside rhside 0
ERSIDE  rhside 0 xdut.xamp.xc1.side 0 1
