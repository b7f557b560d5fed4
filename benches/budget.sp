ramsense headroom and loop-budget quantities
* ---------------------------------------------------------------------------
* budget.sp    Device headroom at full scale, small-signal loop quantities
* ---------------------------------------------------------------------------

* Reads devices by name, so it runs on the schematic only (signoff sim with
* --schematic), outside CI. crossings/budget.tcl turns its figures into the
* tables of the design notes.

.include $ROOT/benches/fixture.sp

VSUP supply 0 dc {vdd}
IBS  0 ibias  dc 10u
IINP 0 iinp   dc 50u
IINN 0 iinn   dc -50u

* lone kit resistors and capacitors of the Rf, Rz, Cc and Cf sizes, read at
* the corner, Rf and Cf as their drawn units
XRFTEST1 rf  rf1 0 rppd w=4u l=38.35u b=0
XRFTEST2 rf1 rf2 0 rppd w=4u l=38.35u b=0
XRFTEST3 rf2 rf3 0 rppd w=4u l=38.35u b=0
XRFTEST4 rf3 0   0 rppd w=4u l=38.35u b=0
XRZTEST rz 0 0 rppd w=2u l=9.8u b=0
IRFTEST 0 rf dc 10u
IRZTEST 0 rz dc 10u
XCCTEST cc 0 cap_cmim w=36.5u l=36.5u
XCFTEST1 cf 0 cap_cmim w=22.33u l=22.33u
XCFTEST2 cf 0 cap_cmim w=22.33u l=22.33u
ICCTEST 0 cc dc 0 ac 1
ICFTEST 0 cf dc 0 ac 1
RCCTEST cc 0 1g
RCFTEST cf 0 1g

.control

* ---------------------------------------------------------------------------
* Headroom at both ends of full scale
* ---------------------------------------------------------------------------

* Vds - Vdsat of every current source and signal-path device; mirror
* diodes sit at Vds = Vgs and are left out.
let side_index = 0
foreach side pos neg
  if side_index = 1
    alter iinp dc = -50u
    alter iinn dc = 50u
  end
  op
  foreach block xs1 xs2
    foreach device xm1a xm1b xm5a xm5b xm4a xm4b xm9a xm9b xm11a xm11b
      let headroom = abs(@n.xdut.xamp.{$block}.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xamp.{$block}.{$device}.nsg13_hv_pmos[vdss])
      echo "hr_{$block}_{$device}_{$side} = $&headroom"
    end
    foreach device xm2a xm2b xm6a xm6b xm3a xm3b xm10a xm10b xm12a xm12b
      let headroom = abs(@n.xdut.xamp.{$block}.{$device}.nsg13_hv_nmos[vds]) - abs(@n.xdut.xamp.{$block}.{$device}.nsg13_hv_nmos[vdss])
      echo "hr_{$block}_{$device}_{$side} = $&headroom"
    end
  end
  foreach device xm13a xm13b xm14a xm14b
    let headroom = abs(@n.xdut.xamp.xs2.{$device}.nsg13_hv_nmos[vds]) - abs(@n.xdut.xamp.xs2.{$device}.nsg13_hv_nmos[vdss])
    echo "hr_xs2_{$device}_{$side} = $&headroom"
  end
  let headroom = abs(@n.xdut.xamp.xs2.xm15.nsg13_hv_pmos[vds]) - abs(@n.xdut.xamp.xs2.xm15.nsg13_hv_pmos[vdss])
  echo "hr_xs2_xm15_{$side} = $&headroom"
  foreach block xc1 xc2
    foreach device xms1 xms2 xmr1 xmr2 xmt
      let headroom = abs(@n.xdut.xamp.{$block}.{$device}.nsg13_hv_nmos[vds]) - abs(@n.xdut.xamp.{$block}.{$device}.nsg13_hv_nmos[vdss])
      echo "hr_{$block}_{$device}_{$side} = $&headroom"
    end
    foreach device xpm1 xpm2
      let headroom = abs(@n.xdut.xamp.{$block}.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xamp.{$block}.{$device}.nsg13_hv_pmos[vdss])
      echo "hr_{$block}_{$device}_{$side} = $&headroom"
    end
  end
  let side_index = side_index + 1
end

* ---------------------------------------------------------------------------
* Small-signal quantities at zero input
* ---------------------------------------------------------------------------

alter iinp dc = 0
alter iinn dc = 0
op
foreach block xs1 xs2
  foreach device xm1a xm4a xm7a xm9a
    let gm  = @n.xdut.xamp.{$block}.{$device}.nsg13_hv_pmos[gm]
    let cgg = @n.xdut.xamp.{$block}.{$device}.nsg13_hv_pmos[cgg]
    echo "gm_{$block}_{$device} = $&gm"
    echo "cgg_{$block}_{$device} = $&cgg"
  end
  foreach device xm2a xm3a xm8a xm10a
    let gm  = @n.xdut.xamp.{$block}.{$device}.nsg13_hv_nmos[gm]
    let cgg = @n.xdut.xamp.{$block}.{$device}.nsg13_hv_nmos[cgg]
    echo "gm_{$block}_{$device} = $&gm"
    echo "cgg_{$block}_{$device} = $&cgg"
  end
end

let rf = v(rf) / 10u
let rz = v(rz) / 10u
echo "res_rf = $&rf"
echo "res_rz = $&rz"

* capacitors at 1 MHz
ac lin 1 1meg 1meg
let cc = 1 / (2 * pi * 1e6 * abs(v(cc)))
let cf = 1 / (2 * pi * 1e6 * abs(v(cf)))
echo "cap_cc = $&cc"
echo "cap_cf = $&cf"
.endc
.end
