ramsense modulator and auxiliary path block bench
* ---------------------------------------------------------------------------
* aux.sp    Block bench of the modulator and the aux path
* ---------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.option method=gear reltol=1e-4 rshunt=1e12
.temp 27
.param vdd=3.3

.param e     = 0
.param slot  = 31.25n
.param per   = 250n
.param edge  = 1n

.include ../../cells/ramsense_bias.spice
.include ../../cells/ramsense_modulator.spice
.include ../../cells/ramsense_aux.spice

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

VDD     vdd    0     {vdd}
VDDA    vdda   0     {vdd}
IBIAS   vdd    ibias 10u
XBIAS   vdd 0 ibias pb nb vcm1 vocm ramsense_bias

* ---------------------------------------------------------------------------
* Virtual grounds
* ---------------------------------------------------------------------------

* The 1 kohm with 4 pF stands for IINP and IINN near the chop frequency. The
* resistors are noiseless, so the noise figure belongs to the two blocks alone.
VSP     sp     0     dc {vdd/2+e/2} ac 1
RSP     sp     iinp  1k noisy=0
CSP     iinp   0     4p
VSN     sn     0     dc {vdd/2-e/2}
RSN     sn     iinn  1k noisy=0
CSN     iinn   0     4p

* ---------------------------------------------------------------------------
* Slot table
* ---------------------------------------------------------------------------

* The dc values hold phase A with the DMA window open for .ac and .noise.
VPHA    pha    0     dc {vdd} pulse(0 {vdd} 0 {edge} {edge} {3*slot-edge} {per})
VPHAN   phan   0     dc 0     pulse({vdd} 0 0 {edge} {edge} {3*slot-edge} {per})
VPHB    phb    0     dc 0     pulse(0 {vdd} {4*slot} {edge} {edge} {3*slot-edge} {per})
VPHBN   phbn   0     dc {vdd} pulse({vdd} 0 {4*slot} {edge} {edge} {3*slot-edge} {per})
VDMA    dma    0     dc {vdd} pulse(0 {vdd} {slot} {edge} {edge} {2*slot-edge} {per})
VDMAN   dman   0     dc 0     pulse({vdd} 0 {slot} {edge} {edge} {2*slot-edge} {per})
VDMB    dmb    0     dc 0     pulse(0 {vdd} {5*slot} {edge} {edge} {2*slot-edge} {per})
VDMBN   dmbn   0     dc {vdd} pulse({vdd} 0 {5*slot} {edge} {edge} {2*slot-edge} {per})
VEN     en     0     dc {vdd} pwl(0 0 100n 0 101n {vdd})
VENN    enn    0     dc 0     pwl(0 {vdd} 100n {vdd} 101n 0)

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------

XMOD    vdda 0 iinp iinn ainp ainn pha phan phb phbn ramsense_modulator
XAUX    vdda 0 ainp ainn outp outn dma dman dmb dmbn en enn pb nb vcm1 ramsense_aux

.control
save v(outp) v(outn) v(vcm1) i(vsp) i(vsn) i(vdda) v(ainp) v(ainn)

* ramp per period over e, whole periods from slot 7 of period 1 to period 5
alterparam e = 1m
reset
tran 0.1n 1.5u 0 0.5n
let vd = v(outp) - v(outn)
meas tran vd_first find vd at=484.375n
meas tran vd_last  find vd at=1484.375n
let ramp_per_e_pos = (vd_last - vd_first) / 4 / 1e-3
print ramp_per_e_pos

alterparam e = -1m
reset
tran 0.1n 1.5u 0 0.5n
let vd = v(outp) - v(outn)
meas tran vd_first find vd at=484.375n
meas tran vd_last  find vd at=1484.375n
let ramp_per_e_neg = (vd_last - vd_first) / 4 / -1e-3
print ramp_per_e_neg

alterparam e = 0
reset
tran 0.1n 1.5u 0 0.5n
let vd = v(outp) - v(outn)
meas tran vd_first find vd at=484.375n
meas tran vd_last  find vd at=1484.375n
let ramp_zero_mv = (vd_last - vd_first) / 4 * 1e3
print ramp_zero_mv

* last run has e = 0: common mode, supply and the kicks
let cm = (v(outp) + v(outn)) / 2
meas tran cm_out avg cm from=500n to=1500n
meas tran vcm_ref avg v(vcm1) from=500n to=1500n
let cm_offset_mv = (cm_out - vcm_ref) * 1e3
meas tran idd avg i(vdda) from=500n to=1500n
let idd_ua = -idd * 1e6
print cm_out cm_offset_mv idd_ua

* charge into each virtual ground per modulator edge, period 3
meas tran qp_pha_rise integ i(vsp) from=750n     to=780n
meas tran qn_pha_rise integ i(vsn) from=750n     to=780n
meas tran qp_pha_fall integ i(vsp) from=843.75n  to=873.75n
meas tran qn_pha_fall integ i(vsn) from=843.75n  to=873.75n
meas tran qp_phb_rise integ i(vsp) from=875n     to=905n
meas tran qn_phb_rise integ i(vsn) from=875n     to=905n
meas tran qp_phb_fall integ i(vsp) from=968.75n  to=998.75n
meas tran qn_phb_fall integ i(vsn) from=968.75n  to=998.75n
meas tran qp_period   integ i(vsp) from=750n     to=1000n
meas tran qn_period   integ i(vsn) from=750n     to=1000n
let kick_pha_rise_fc = qp_pha_rise * 1e15
let kick_pha_fall_fc = qp_pha_fall * 1e15
let kick_phb_rise_fc = qp_phb_rise * 1e15
let kick_phb_fall_fc = qp_phb_fall * 1e15
let kick_mismatch_fc = max(abs(vecmax(abs(qp_pha_rise - qn_pha_rise))), max(abs(qp_pha_fall - qn_pha_fall), max(abs(qp_phb_rise - qn_phb_rise), abs(qp_phb_fall - qn_phb_fall)))) * 1e15
let kick_period_diff_fc = (qp_period - qn_period) * 1e15
print kick_pha_rise_fc kick_pha_fall_fc kick_phb_rise_fc kick_phb_fall_fc kick_mismatch_fc kick_period_diff_fc

* gm, gain to Cint and bandwidth in phase A, from the virtual grounds
ac dec 20 0.1 1g
let gain = abs(v(outp,outn)) / abs(v(iinp,iinn))
meas ac gain_dc find gain at=0.1
let gain_dc_db = 20 * log10(gain_dc)
let gm_f = gain * frequency
meas ac gm_f_1m find gm_f at=1e6
let gm_norm = gm_f / gm_f_1m
meas ac bw_hz when gm_norm=0.7071 fall=1
let gm_us = gm_f_1m * 2 * pi * 2e-12 * 1e6
print gain_dc_db gm_us bw_hz

* input noise in phase A
noise v(outp,outn) vsp lin 1 1e6 1e6
setplot
let noise_nv = inoise_spectrum * 1e9
print noise_nv
.endc

.end
