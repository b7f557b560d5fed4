* ---------------------------------------------------------------------------
* ramsense_stage1.wires.spice    Estimated wire loads of stage 1
* ---------------------------------------------------------------------------

* follower outputs, about 40 um of Metal2 each
XW1  UP   VSS cparasitic c=6f
XW2  UN   VSS cparasitic c=6f
XW3  DP   VSS cparasitic c=6f
XW4  DN   VSS cparasitic c=6f

* core sources and mirror gate lines, about 60 um each
XW5  SA   VSS cparasitic c=5f
XW6  SB   VSS cparasitic c=5f
XW7  TA   VSS cparasitic c=8f
XW8  TB   VSS cparasitic c=8f
XW9  BA   VSS cparasitic c=8f
XW10 BB   VSS cparasitic c=8f

* outputs, to stage 2 and the CMFB1 sense resistors
XW11 OUTP VSS cparasitic c=15f
XW12 OUTN VSS cparasitic c=15f

* inputs from the feedback network
XW13 INP  VSS cparasitic c=10f
XW14 INN  VSS cparasitic c=10f
