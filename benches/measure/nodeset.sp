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

* Stack and tail nodes of the off loop float between two off devices, and
* Newton wandered there at ff_cold, so they are seeded too. The levels were
* read off converged operating points at tt and ff_cold, relative to VDD
* where they follow it.
.nodeset v(xdut.xnl.xwd.g1)=0  v(xdut.xnl.xwd.g2)=0  v(xdut.xnl.xwd.ga)=0  v(xdut.xnl.xwd.gb)=0
.nodeset v(xdut.xnl.xwd.livea)=0  v(xdut.xnl.xwd.liveb)=0
.nodeset v(xdut.xnl.xnul.sgmid)=0  v(xdut.xnl.xnul.simid)=0  v(xdut.xnl.xnul.input)=0  v(xdut.xnl.xnul.inputn)={vdd}
.nodeset v(xdut.xnl.xnul.sample)={vdd}  v(xdut.xnl.xnul.samplen)=0  v(xdut.xnl.xnul.ngate)=0  v(xdut.xnl.xnul.pgate)={vdd}
.nodeset v(xdut.xnl.xnul.holdp)={0.47*vdd}  v(xdut.xnl.xnul.holdn)={0.47*vdd}  v(xdut.xnl.xnul.quiet)={0.47*vdd}
.nodeset v(xdut.xnl.xnul.teep)={0.47*vdd}  v(xdut.xnl.xnul.teen)={0.47*vdd}  v(xdut.xnl.xnul.qmid)=0.72
.nodeset v(xdut.xnl.xnul.nsp)={0.47*vdd}  v(xdut.xnl.xnul.nsn)={0.47*vdd}  v(xdut.xnl.xnul.psp)={0.47*vdd}  v(xdut.xnl.xnul.psn)={0.47*vdd}
.nodeset v(xdut.xnl.xaux.fp)={vdd-0.73}  v(xdut.xnl.xaux.fn)={vdd-0.73}  v(xdut.xnl.xaux.pf)={vdd-1.43}  v(xdut.xnl.xaux.pc)={vdd-1.63}
.nodeset v(xdut.xnl.xaux.nc)=1.22  v(xdut.xnl.xaux.sp)=0.37  v(xdut.xnl.xaux.sn)=0.37  v(xdut.xnl.xaux.cs)={0.49*vdd-0.99}  v(xdut.xnl.xaux.tail)={0.5*vdd-0.85}
.nodeset v(xdut.xnl.xaux.lf)={0.5*vdd-1.04}  v(xdut.xnl.xaux.lb)={0.49*vdd-0.26}  v(xdut.xnl.xaux.cl)={0.49*vdd+0.64}
.nodeset v(xdut.xnl.xlpha.x)={vdd}  v(xdut.xnl.xlpha.y)=0  v(xdut.xnl.xlpha.yd)={vdd}  v(xdut.xnl.xlpha.zero)=0
.nodeset v(xdut.xnl.xlphb.x)={vdd}  v(xdut.xnl.xlphb.y)=0  v(xdut.xnl.xlphb.yd)={vdd}  v(xdut.xnl.xlphb.zero)=0
.nodeset v(xdut.xnl.xldma.x)={vdd}  v(xdut.xnl.xldma.y)=0  v(xdut.xnl.xldma.yd)={vdd}  v(xdut.xnl.xldma.zero)=0
.nodeset v(xdut.xnl.xldmb.x)={vdd}  v(xdut.xnl.xldmb.y)=0  v(xdut.xnl.xldmb.yd)={vdd}  v(xdut.xnl.xldmb.zero)=0
.nodeset v(xdut.xnl.xlsmp.x)={vdd}  v(xdut.xnl.xlsmp.y)=0  v(xdut.xnl.xlsmp.yd)={vdd}  v(xdut.xnl.xlsmp.zero)=0
.nodeset v(xdut.xnl.xlen.x)={vdd}  v(xdut.xnl.xlen.y)=0  v(xdut.xnl.xlen.yd)={vdd}  v(xdut.xnl.xlen.zero)=0
