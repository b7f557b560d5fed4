* ---------------------------------------------------------------------------
* ramsense_bias.wires.spice    Estimated wire loads of the bias block
* ---------------------------------------------------------------------------

* Gate lines, about 400 um of Metal2 to all four amplifier blocks
XWPB      PB      VSS  cparasitic c=40f
XWNB      NB      VSS  cparasitic c=40f

* Pin strap to the block edge
XWIBIAS   IBIAS   VSS  cparasitic c=10f

* References, about 200 um of Metal2 to the CMFB error pairs
XWVCM1    VCM1    VSS  cparasitic c=20f
XWVOCM    VOCM    VSS  cparasitic c=20f

* Divider taps and joints, short Metal1 straps
XWOCMTAP  ocm_tap VSS  cparasitic c=3f
XWCM1TAP  cm1_tap VSS  cparasitic c=3f
XWUPPER1  upper1  VSS  cparasitic c=2f
XWUPPER2  upper2  VSS  cparasitic c=2f
XWUPPER3  upper3  VSS  cparasitic c=2f
XWUPPER4  upper4  VSS  cparasitic c=2f
XWUPPER5  upper5  VSS  cparasitic c=2f
XWUPPER6  upper6  VSS  cparasitic c=2f
XWUPPER7  upper7  VSS  cparasitic c=2f
XWUPPER8  upper8  VSS  cparasitic c=2f
XWLOWER1  lower1  VSS  cparasitic c=2f
XWLOWER2  lower2  VSS  cparasitic c=2f
XWLOWER3  lower3  VSS  cparasitic c=2f
XWLOWER4  lower4  VSS  cparasitic c=2f
XWLOWER5  lower5  VSS  cparasitic c=2f
XWLOWER6  lower6  VSS  cparasitic c=2f
XWLOWER7  lower7  VSS  cparasitic c=2f
XWLOWER8  lower8  VSS  cparasitic c=2f
XWLOWER9  lower9  VSS  cparasitic c=2f
