* ---------------------------------------------------------------------------
* nodeset.sp    Starting guesses for the operating point
* ---------------------------------------------------------------------------

* From all nets at 0 V, plain Newton iteration wanders off in stage 2 and
* ngspice falls back to gmin stepping, about four times slower, and at some
* corners and samples to a transient operating point. These guesses, read
* off the tt operating point and scaled with VDD where a net follows it, let
* Newton converge directly at every locked corner. They only seed the first
* iterations, so the solution is still the circuit's own.

* outputs, inputs and references
.nodeset v(outp)={0.55*vdd}  v(outn)={0.55*vdd}  v(iinp)={0.5*vdd}  v(iinn)={0.5*vdd}
.nodeset v(xdut.vcm1)={0.5*vdd}  v(xdut.vocm)={0.55*vdd}  v(xdut.pb)={vdd-0.94}  v(xdut.nb)=0.87

* stage 1
.nodeset v(xdut.midp)={0.49*vdd}  v(xdut.midn)={0.49*vdd}
.nodeset v(xdut.xamp.xs1.ta)={vdd-0.85}  v(xdut.xamp.xs1.tb)={vdd-0.85}
.nodeset v(xdut.xamp.xs1.ba)=0.78  v(xdut.xamp.xs1.bb)=0.78  v(xdut.xamp.xs1.dp)={0.5*vdd-0.98}  v(xdut.xamp.xs1.dn)={0.5*vdd-0.98}
.nodeset v(xdut.xamp.xs1.sa)={0.5*vdd-0.18}  v(xdut.xamp.xs1.sb)={0.5*vdd-0.18}
.nodeset v(xdut.xamp.xs1.up)={0.5*vdd+0.85}  v(xdut.xamp.xs1.un)={0.5*vdd+0.85}

* stage 2
.nodeset v(xdut.xamp.xs2.ta)={vdd-0.81}  v(xdut.xamp.xs2.tb)={vdd-0.81}
.nodeset v(xdut.xamp.xs2.ba)=0.78  v(xdut.xamp.xs2.bb)=0.78  v(xdut.xamp.xs2.dp)={0.49*vdd-0.97}  v(xdut.xamp.xs2.dn)={0.49*vdd-0.97}
.nodeset v(xdut.xamp.xs2.sa)={0.49*vdd-0.18}  v(xdut.xamp.xs2.sb)={0.49*vdd-0.18}
.nodeset v(xdut.xamp.xs2.up)={0.49*vdd+0.85}  v(xdut.xamp.xs2.un)={0.49*vdd+0.85}
.nodeset v(xdut.xamp.xs2.ya)=0.39  v(xdut.xamp.xs2.yb)=0.39  v(xdut.xamp.xs2.za)=0.41  v(xdut.xamp.xs2.zb)=0.41
.nodeset v(xdut.xamp.xs2.vnc)=1.21

* CMFB error amplifiers
.nodeset v(xdut.xamp.xc1.side)={vdd-0.91}  v(xdut.xamp.xc1.ref)={vdd-1.01}  v(xdut.xamp.xc1.tail)={0.5*vdd-0.85}
.nodeset v(xdut.xamp.xc2.side)={vdd-0.97}  v(xdut.xamp.xc2.ref)={vdd-0.98}  v(xdut.xamp.xc2.tail)={0.55*vdd-0.87}

* null loop, off in the continuous mode: level shifters low, watchdog timed
* out, integrator and holds reset near the integrator common mode
.nodeset v(xdut.xnl.pha)=0  v(xdut.xnl.phb)=0  v(xdut.xnl.dma)=0  v(xdut.xnl.dmb)=0
.nodeset v(xdut.xnl.smp)=0  v(xdut.xnl.enl)=0  v(xdut.xnl.en)=0   v(xdut.xnl.enn)={vdd}
.nodeset v(xdut.xnl.phan)={vdd}  v(xdut.xnl.phbn)={vdd}  v(xdut.xnl.dman)={vdd}
.nodeset v(xdut.xnl.phag)=0  v(xdut.xnl.phbg)=0  v(xdut.xnl.phagn)={vdd}  v(xdut.xnl.phbgn)={vdd}
.nodeset v(xdut.xnl.dmbn)={vdd}  v(xdut.xnl.smpn)={vdd}  v(xdut.xnl.enln)={vdd}
.nodeset v(xdut.xnl.xwd.tima)={vdd}  v(xdut.xnl.xwd.timb)={vdd}
.nodeset v(xdut.xnl.chp)={0.5*vdd}  v(xdut.xnl.chn)={0.5*vdd}
.nodeset v(xdut.xnl.intp)={0.49*vdd}  v(xdut.xnl.intn)={0.49*vdd}  v(xdut.xnl.xaux.dump)={0.49*vdd}
.nodeset v(xdut.xnl.xaux.xp)={0.49*vdd}  v(xdut.xnl.xaux.xn)={0.49*vdd}
