ramsense level shifter block bench
* ---------------------------------------------------------------------------
* levelup.sp    Delay and skew of the level shifter, and its state without VDDD
* ---------------------------------------------------------------------------
* Run from a folder with the project's .spiceinit. The corner is set by the
* .lib lines and the three parameters below; the design notes give the
* corners that were run.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.option method=gear reltol=1e-4
.temp -40
.param vdd  = 3.0
.param vddd = 1.08

.include ../../cells/ramsense_levelup.spice

* supplies, a 32 MHz logic input with stdcell edges, the load of one control
VS   vdd  0 {vdd}
VD   vddd 0 {vddd}
VIN  in   0 pulse(0 {vddd} 5n 150p 150p 15.4n 31.25n)
X1   vdd 0 vddd in out outn ramsense_levelup
C1   out  0 100f
C2   outn 0 100f

.csparam vdd_level  = {vdd}
.csparam vddd_level = {vddd}

.control
tran 10p 80n
let in_mid  = vddd_level / 2
let out_mid = vdd_level / 2
meas tran delay_rise trig v(in) val=$&in_mid rise=2 targ v(out)  val=$&out_mid rise=2
meas tran delay_fall trig v(in) val=$&in_mid fall=2 targ v(out)  val=$&out_mid fall=2
meas tran comp_fall  trig v(in) val=$&in_mid rise=2 targ v(outn) val=$&out_mid fall=2
meas tran comp_rise  trig v(in) val=$&in_mid fall=2 targ v(outn) val=$&out_mid rise=2
let delay_ns = 1e9 * delay_rise
if delay_fall gt delay_rise
  let delay_ns = 1e9 * delay_fall
end
let skew_ns = 1e9 * abs(comp_fall - delay_rise)
if abs(comp_rise - delay_fall) gt abs(comp_fall - delay_rise)
  let skew_ns = 1e9 * abs(comp_rise - delay_fall)
end
echo "delay_ns = $&delay_ns"
echo "skew_ns = $&skew_ns"
.endc
.end
