ramsense null port block bench
* ---------------------------------------------------------------------------
* null.sp    Sample-and-hold and null port on the amplifier
* ---------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.option method=gear reltol=1e-4
.temp 27
.param vdd=3.3

* ---------------------------------------------------------------------------
* Amplifier on its board
* ---------------------------------------------------------------------------

.include ../../cells/ramsense_stage1.spice
.include ../../cells/ramsense_stage2.spice
.include ../../cells/ramsense_cmfb1.spice
.include ../../cells/ramsense_cmfb2.spice
.include ../../cells/ramsense_bias.spice
.include ../../cells/ramsense_feedback.spice
.include ../../cells/ramsense_modulator.spice
.include ../../cells/ramsense_aux.spice
.include ../../cells/ramsense_levelup.spice
.include ../../cells/ramsense_watchdog.spice
.include ../../cells/ramsense_null_loop.spice
.include ../../cells/ramsense_amp.spice
.include ../../cells/ramsense.spice
.include ../../cells/ramsense_null.spice
.include ../board.sp

* The amplifier's own null loop stays off, its controls low.
XDUT vdd 0 iinp iinn outp outn ibias vddd 0 0 0 0 0 0 ramsense
VSUP supply 0 {vdd}
IBS  0 ibias 10u

.include ../measure/nodeset.sp

* ---------------------------------------------------------------------------
* Null port on MIDP and MIDN
* ---------------------------------------------------------------------------

* The links are a 0 V ammeter and 1 ohm each. The control block raises the
* resistors to 1 Tohm for the reference run without the port.
XNULL   null_vdd 0 hold_inp hold_inn null_outp null_outn smp smpn en enn xdut.pb xdut.nb ramsense_null
VNULLDD vdd        null_vdd  0
VLINKP  null_outp  link_p    0
VLINKN  null_outn  link_n    0
RLINKP  link_p     xdut.midp 1
RLINKN  link_n     xdut.midn 1

* hold inputs, 0.5*vdd + offset +- vd/2
* The transient steps vd from -0.3 V to +0.3 V before the tracking sample
* and to -0.4 V before the long hold, so the open T sees the far input.
VHOLDCM  hold_mid 0        {0.5*vdd}
VHOLDOFF hold_cm  hold_mid dc 0
VHOLDVD  vd       0        dc 0 pwl(0 -0.3 300n -0.3 301n 0.3 600n 0.3 601n -0.4)
EHOLDP   hold_inp hold_cm  vd 0  0.5
EHOLDN   hold_inn hold_cm  vd 0 -0.5

* controls at VDD levels, 1 ns edges
* Each control is a 0/1 select scaled to VDD with its complement, so an
* operating point sets a state with one alter. The transient samples at 0,
* 200 and 450 ns, then holds for over 1 us with EN high.
VSMPSEL  smp_select 0 dc 1 pwl(0 1 31n 1 32n 0 200n 0 201n 1 231n 1 232n 0 450n 0 451n 1 481n 1 482n 0)
VENSEL   en_select  0 dc 0 pwl(0 1 1 1)
BSMP     smp  0 v = {vdd} * v(smp_select)
BSMPN    smpn 0 v = {vdd} * (1 - v(smp_select))
BEN      en   0 v = {vdd} * v(en_select)
BENN     enn  0 v = {vdd} * (1 - v(en_select))

* stage-1 test current, into MIDP and out of MIDN
ITEST    xdut.midn xdut.midp dc 0

* ---------------------------------------------------------------------------
* Port replica into held outputs
* ---------------------------------------------------------------------------

* A second port with the same inputs and controls drives sources that copy
* MIDP and MIDN, so its currents, output resistance and capacitance are read
* outside the amplifier's loop. Its input capacitance with SMP high is the
* load that the integrator sees while it samples. It runs from a copy of the
* die supply, so the supply current of the first port is read alone.
EREPSUP  rep_vdd 0 vdd 0 1
XNULLREP rep_vdd 0 rep_inp  rep_inn  rep_outp rep_outn smp smpn en enn xdut.pb xdut.nb ramsense_null
EREPP    rep_midp 0 xdut.midp 0 1
EREPN    rep_midn 0 xdut.midn 0 1
VREPP    rep_outp rep_midp dc 0 ac 1
VREPN    rep_outn rep_midn dc 0
EREPINP  rep_inp_copy 0 hold_inp 0 1
EREPINN  rep_inn_copy 0 hold_inn 0 1
VREPINP  rep_inp rep_inp_copy dc 0 ac 0
VREPINN  rep_inn rep_inn_copy dc 0

* ---------------------------------------------------------------------------
* CMFB1 side current replica
* ---------------------------------------------------------------------------

* One of the two SIDE diodes (XPS1, XPS2) copied on its gate net, with its
* drain held at the diode voltage, so it carries half the side current.
XREPSIDE rep_side      xdut.xamp.xc1.side rep_vdd rep_vdd sg13_hv_pmos w=2u l=0.8u
VREPSIDE rep_side      rep_side_held 0
EREPSIDE rep_side_held 0 xdut.xamp.xc1.side 0 1

.control

* ---------------------------------------------------------------------------
* Operating points
* ---------------------------------------------------------------------------

* A failed op voids the run rather than falling back to a transient. Each
* analysis opens its own plot, so values that later steps need are carried
* in variables.
optran 1 1 1 0 10u 0
set amp_gain = 1.1

* reference without the port, EN low
alter rlinkp = 1e12
alter rlinkn = 1e12
op
let vod_ref_uv  = 1e6 * (v(outp) - v(outn))
let side_ref_ua = 2e6 * i(vrepside)
set vod_ref_uv  = "$&vod_ref_uv"
echo "vod_ref_uv = $&vod_ref_uv"
echo "side_ref_ua = $&side_ref_ua"

* port hooked, EN low
alter rlinkp = 1
alter rlinkn = 1
op
let vod_off_uv   = 1e6 * (v(outp) - v(outn))
let shift_off_uv = abs(vod_off_uv - $vod_ref_uv)
let link_off_pa  = 1e12 * (abs(i(vlinkp)) + abs(i(vlinkn)))
let side_off_ua  = 2e6 * i(vrepside)
let idd_off_ua   = 1e6 * i(vnulldd)
set vod_off_uv   = "$&vod_off_uv"
echo "vod_off_uv = $&vod_off_uv"
echo "shift_off_uv = $&shift_off_uv"
echo "link_off_pa = $&link_off_pa"
echo "side_off_ua = $&side_off_ua"
echo "idd_off_ua = $&idd_off_ua"

* stage-1 transconductance from a 1 uA test current
alter itest dc = 1u
op
let gm1_ms = 1e3 * 1e-6 / ((v(outp) - v(outn) - 1e-6 * $vod_off_uv) / $amp_gain)
set gm1_ms = "$&gm1_ms"
echo "gm1_ms = $&gm1_ms"
alter itest dc = 0

* EN high, vd = 0
alter vensel dc = 1
op
let vod_on_uv     = 1e6 * (v(outp) - v(outn))
let side_on_ua    = 2e6 * i(vrepside)
let cm_current_ua = 1e6 * (i(vlinkp) + i(vlinkn)) / 2
let idd_ua        = 1e6 * i(vnulldd)
let rep_zero      = i(vrepp)
let quiet_v       = v(xnull.quiet)
set vod_on_uv     = "$&vod_on_uv"
set rep_zero      = "$&rep_zero"
echo "vod_on_uv = $&vod_on_uv"
echo "side_on_ua = $&side_on_ua"
echo "cm_current_ua = $&cm_current_ua"
echo "idd_ua = $&idd_ua"
echo "quiet_v = $&quiet_v"

* output resistance of the replica, OUTP moved by 10 mV
alter vrepp dc = 10m
op
let rout_mohm = 1e-6 * 10m / abs(i(vrepp) - $rep_zero)
echo "rout_mohm = $&rout_mohm"
alter vrepp dc = 0

* output capacitance of the replica at 1 MHz
ac lin 1 1meg 1meg
let cout_ff = 1e15 * abs(imag(i(vrepp))) / (2 * pi * 1meg)
echo "cout_ff = $&cout_ff"

* input capacitance of the replica while it samples
alter vrepp acmag = 0
alter vrepinp acmag = 1
ac lin 1 1meg 1meg
let cin_ff = 1e15 * abs(imag(i(vrepinp))) / (2 * pi * 1meg)
echo "cin_ff = $&cin_ff"

* ---------------------------------------------------------------------------
* Null transfer
* ---------------------------------------------------------------------------

dc vholdvd -0.45 0.45 0.05
let vod_dc   = v(outp) - v(outn)
let side_dc  = 2 * i(vrepside)
let rep_diff = (i(vrepp) - i(vrepn)) / 2
meas dc vod_m4  find vod_dc   at=-0.4
meas dc vod_m3  find vod_dc   at=-0.3
meas dc vod_m05 find vod_dc   at=-0.05
meas dc vod_p05 find vod_dc   at=0.05
meas dc vod_p3  find vod_dc   at=0.3
meas dc vod_p4  find vod_dc   at=0.4
meas dc rep_m05 find rep_diff at=-0.05
meas dc rep_p05 find rep_diff at=0.05
meas dc rep_m4  find rep_diff at=-0.4
meas dc rep_p4  find rep_diff at=0.4
let vod_on          = 1e-6 * $vod_on_uv
let vod_m4_mv       = 1e3 * vod_m4
let vod_m3_mv       = 1e3 * vod_m3
let vod_p3_mv       = 1e3 * vod_p3
let vod_p4_mv       = 1e3 * vod_p4
let null_range_mv   = 1e3 * min(abs(vod_p4 - vod_on), abs(vod_m4 - vod_on)) / $amp_gain
let gm_ratio        = (vod_p3 - vod_m3) / ($amp_gain * 0.6)
let gm_ratio_small  = (vod_p05 - vod_m05) / ($amp_gain * 0.1)
let gm_null_us      = 1e6 * (rep_p05 - rep_m05) / 0.1
let full_current_ua = 1e6 * min(abs(rep_p4), abs(rep_m4))
let full_needed_ua  = $gm1_ms * 20
let sign            = (vod_p3 - vod_m3) / abs(vod_p3 - vod_m3)
let side_min_ua     = 1e6 * minimum(side_dc)
let side_max_ua     = 1e6 * maximum(side_dc)
echo "vod_m4_mv = $&vod_m4_mv"
echo "vod_m3_mv = $&vod_m3_mv"
echo "vod_p3_mv = $&vod_p3_mv"
echo "vod_p4_mv = $&vod_p4_mv"
echo "null_range_mv = $&null_range_mv"
echo "gm_ratio = $&gm_ratio"
echo "gm_ratio_small = $&gm_ratio_small"
echo "gm_null_us = $&gm_null_us"
echo "full_current_ua = $&full_current_ua"
echo "full_needed_ua = $&full_needed_ua"
echo "sign = $&sign"
echo "side_min_ua = $&side_min_ua"
echo "side_max_ua = $&side_max_ua"

* ---------------------------------------------------------------------------
* Headroom over the hold common mode and vd
* ---------------------------------------------------------------------------

* Switches are left out, because they conduct in triode by design.
set sat_worst  = 10
set sat_device = none
set n_vds  = .nsg13_hv_nmos[vds]
set n_vdss = .nsg13_hv_nmos[vdss]
set p_vds  = .nsg13_hv_pmos[vds]
set p_vdss = .nsg13_hv_pmos[vdss]
foreach offset -0.15 0 0.15
  alter vholdoff dc = $offset
  foreach point -0.4 0 0.4
    alter vholdvd dc = $point
    op
    foreach device xmq1 xmq2 xmn1 xmn2 xmntp xmntn
      set probe_vds  = @n.xnull.$device$n_vds
      set probe_vdss = @n.xnull.$device$n_vdss
      let sat_this = abs($probe_vds) - abs($probe_vdss)
      if sat_this lt $sat_worst
        set sat_worst  = "$&sat_this"
        set sat_device = $device
      end
    end
    foreach device xmqs xmp1 xmp2 xmptp xmptn
      set probe_vds  = @n.xnull.$device$p_vds
      set probe_vdss = @n.xnull.$device$p_vdss
      let sat_this = abs($probe_vds) - abs($probe_vdss)
      if sat_this lt $sat_worst
        set sat_worst  = "$&sat_this"
        set sat_device = $device
      end
    end
  end
end
alter vholdoff dc = 0
alter vholdvd dc = 0
let sat_margin_mv = 1e3 * $sat_worst
echo "sat_margin_mv = $&sat_margin_mv"
echo "sat_device = $sat_device"

* ---------------------------------------------------------------------------
* Hold: tracking, pedestal and droop
* ---------------------------------------------------------------------------

tran 0.2n 1.6u 0 0.5n
let hold_diff  = v(xnull.holdp) - v(xnull.holdn)
let input_diff = v(hold_inp) - v(hold_inn)
meas tran hold_tracked find hold_diff  at=480.9n
meas tran input_last   find input_diff at=480.9n
meas tran hold_start   find hold_diff  at=495n
meas tran hold_end     find hold_diff  at=1495n
let track_err_pct = 100 * abs(hold_tracked - input_last) / 0.6
let pedestal_mv   = 1e3 * abs(hold_start - hold_tracked)
let droop_mv      = 1e3 * abs(hold_end - hold_start)
echo "track_err_pct = $&track_err_pct"
echo "pedestal_mv = $&pedestal_mv"
echo "droop_mv = $&droop_mv"
.endc
.end
