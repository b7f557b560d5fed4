* ---------------------------------------------------------------------------
* ramsense_cmfb1.wires.spice    Estimated wire loads of cmfb1
* ---------------------------------------------------------------------------

* short nets inside the block
XWSENSE  SENSE VSS cparasitic c=5f
XWSIDE   SIDE  VSS cparasitic c=4f
XWREF    REF   VSS cparasitic c=4f
XWTAIL   TAIL  VSS cparasitic c=3f

* nets that leave the block, routed to the stage
XWOUTP   OUTP  VSS cparasitic c=10f
XWOUTN   OUTN  VSS cparasitic c=10f
XWCMC    CMC   VSS cparasitic c=20f
