* ---------------------------------------------------------------------------
* ramsense_modulator.wires.spice    Estimated wire loads of the modulator
* ---------------------------------------------------------------------------
* Estimates for the schematic, removed when the block is drawn.

* Virtual grounds, about 150 um of Metal2 from the amplifier inputs
XWINP     INP     VSS  cparasitic c=15f
XWINN     INN     VSS  cparasitic c=15f

* Outputs, short straps to the aux pair gates
XWOUTP    OUTP    VSS  cparasitic c=4f
XWOUTN    OUTN    VSS  cparasitic c=4f

* Phase straps between the switches and their dummies
XWPHA     PHA     VSS  cparasitic c=3f
XWPHAN    PHAN    VSS  cparasitic c=3f
XWPHB     PHB     VSS  cparasitic c=3f
XWPHBN    PHBN    VSS  cparasitic c=3f
