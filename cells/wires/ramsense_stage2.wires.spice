* ---------------------------------------------------------------------------
* ramsense_stage2.wires.spice    Estimated wire loads of stage 2
* ---------------------------------------------------------------------------

* follower outputs, about 50 um of Metal2 each
XW1  UP   VSS cparasitic c=8f
XW2  UN   VSS cparasitic c=8f
XW3  DP   VSS cparasitic c=8f
XW4  DN   VSS cparasitic c=8f

* core sources and mirror gate lines, about 80 um each
XW5  SA   VSS cparasitic c=6f
XW6  SB   VSS cparasitic c=6f
XW7  TA   VSS cparasitic c=12f
XW8  TB   VSS cparasitic c=12f
XW9  BA   VSS cparasitic c=12f
XW10 BB   VSS cparasitic c=12f

* outputs, wide straps to the pins and the feedback network
XW11 OUTP VSS cparasitic c=30f
XW12 OUTN VSS cparasitic c=30f

* inputs from stage 1 and the Miller nodes
XW13 INP  VSS cparasitic c=10f
XW14 INN  VSS cparasitic c=10f
XW15 MA   VSS cparasitic c=5f
XW16 MB   VSS cparasitic c=5f
