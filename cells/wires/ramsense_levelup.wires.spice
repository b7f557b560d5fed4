* ---------------------------------------------------------------------------
* ramsense_levelup.wires.spice    Estimated wire loads of a level shifter
* ---------------------------------------------------------------------------
* Estimates for the schematic, removed when the block is drawn.

* Outputs, about 200 um of Metal2 to the switches of one control
XWOUT     OUT     VSS  cparasitic c=20f
XWOUTN    OUTN    VSS  cparasitic c=20f

* Input from the logic, about 100 um of Metal2
XWIN      IN      VSS  cparasitic c=10f

* Latch and buffer joints, short Metal1 straps
XWINB     INB     VSS  cparasitic c=2f
XWX       X       VSS  cparasitic c=3f
XWY       Y       VSS  cparasitic c=3f
XWYD      YD      VSS  cparasitic c=1f
XWZERO    ZERO    VSS  cparasitic c=1f
XWDAMP    DAMP    VSS  cparasitic c=2f
XWDAMPA   DAMPA   VSS  cparasitic c=2f
