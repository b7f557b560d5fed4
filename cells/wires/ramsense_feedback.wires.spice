* ---------------------------------------------------------------------------
* ramsense_feedback.wires.spice    Estimated wire loads of the feedback network
* ---------------------------------------------------------------------------

* input lines, about 100 um of Metal2 to the pads side
XW1 IINP VSS cparasitic c=15f
XW2 IINN VSS cparasitic c=15f

* output lines to Rf and Cf
XW3 OUTP VSS cparasitic c=10f
XW4 OUTN VSS cparasitic c=10f
