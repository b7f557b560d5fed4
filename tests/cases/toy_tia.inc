* ---------------------------------------------------------------------------
* toy_tia.inc    Behavioural TIA with a chosen virtual-ground error
* ---------------------------------------------------------------------------
* Both Rf are exactly rtrue, so Rown = rtrue, and the outputs follow from Rf
* and the mirror model. A differential virtual-ground error d(Ip) gives
* Vod = 2 Ip rtrue - 1.1 d, the 1.1 being 1 + rtrue / 100 kohm.

.param rtrue=10k gp=0 gn=0 slope=0 knee=40u
.func dvg(x) {gp*max(0, x - knee) + gn*min(0, x + knee) + slope*x}

* the mirror current reaches the toy through a sense source
IMIR  iinn  sense  dc 0
VSENS sense iinp   dc 0

BVP iinp 0 v = 1.65 + dvg(i(VSENS))/2
BVN iinn 0 v = 1.65 - dvg(i(VSENS))/2
BON outn 0 v = v(iinp) - rtrue*(i(VSENS) - v(iinp)/100k)
BOP outp 0 v = v(iinn) - rtrue*(-i(VSENS) - v(iinn)/100k)
