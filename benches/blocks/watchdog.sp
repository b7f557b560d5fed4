ramsense clock watchdog block bench
* ---------------------------------------------------------------------------
* watchdog.sp    Timeout of the watchdog on a stopped clock
* ---------------------------------------------------------------------------
* Run from a folder with the project's .spiceinit. The phases follow the
* slot table of a chop period per, stop at stop with PHA high and run again
* at restart. With per = 2.667 us (DIV 3 at 24 MHz) and no stop, EN must
* never fall.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option method=gear reltol=1e-4
.temp 27
.param vdd     = 3.3
.param per     = 250n
.param stop    = 4u
.param restart = 9u

.include ../../cells/ramsense_watchdog.spice

* supply, PB from one diode unit at 10 uA
VS   vdd 0 {vdd}
IPB  pb  0 10u
XPB  pb  pb vdd vdd sg13_hv_pmos w=15u l=2u

* phases
.param slot = {per / 8}
VPA  pha_run 0 pulse(0 {vdd} 0 1n 1n {3 * slot - 1n} {per})
VPB  phb_run 0 pulse(0 {vdd} {4 * slot} 1n 1n {3 * slot - 1n} {per})
BPA  pha 0 v = (time < stop || time > restart) ? v(pha_run) : vdd
BPB  phb 0 v = (time < stop || time > restart) ? v(phb_run) : 0
VEN  enin 0 {vdd}
X1   vdd 0 pha phb enin en enn pb phag phagn phbg phbgn ramsense_watchdog

.csparam vdd_level = {vdd}
.csparam stop_time = {stop}

.control
tran 5n 14u
let en_mid = vdd_level / 2
meas tran en_low  min v(en) from=3u to=$&stop_time
meas tran en_drop when v(en)=$&en_mid fall=1
let timeout_us = 1e6 * (en_drop - stop_time)
echo "timeout_us = $&timeout_us"
let en_low_v = en_low
echo "en_low_v = $&en_low_v"
.endc
.end
