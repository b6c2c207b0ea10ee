punto-bias device currents inside bgr_core, read on the schematic
.include ip/bias_top.sp
.include ip/bias_target.sp
.param tvcode=7 ticode=8 ten=0 tsel=0 vhold=0.5 vforce=0 rforce=1
.param tramp=10u
.csparam tramp={tramp}
* dc value for the temperature sweep, ramp for the power-up
vdd vdd 0 dc {vdd} pwl 0 0 {tramp} {vdd}
.include benches/mode.sp
.include benches/fixture.sp
.include benches/dut.sp

.control
* loop state lives in the const plot, so it is declared before the first analysis
let failed = 0
let clampmax = 0
let k = 0

* power-up, largest clamp current and reverse base-emitter voltage
save @n.xdut.xcore.xmcla2.nsg13_hv_nmos[ids] @n.xdut.xcore.xmclb2.nsg13_hv_nmos[ids] xdut.vref xdut.xcore.ve xdut.xcore.e2
let tstop = tramp + 100u
tran 20n $&tstop
let clamp_ua = 1e6*max(abs(@n.xdut.xcore.xmcla2.nsg13_hv_nmos[ids]), abs(@n.xdut.xcore.xmclb2.nsg13_hv_nmos[ids]))
meas tran powerup_clamp_max_ua max clamp_ua
let vbe_reverse = max(xdut.xcore.ve - xdut.vref, xdut.xcore.e2 - xdut.vref)
meas tran powerup_vbe_reverse_max_v max vbe_reverse

* clamp current over temperature and the source ratio, dc by continuation from -40 C
reset
save all @n.xdut.xcore.xmcla2.nsg13_hv_nmos[ids] @n.xdut.xcore.xmclb2.nsg13_hv_nmos[ids] @n.xdut.xcore.xmpa1.nsg13_hv_pmos[ids] @n.xdut.xcore.xmpa2.nsg13_hv_pmos[ids] @n.xdut.xcore.xmpb1.nsg13_hv_pmos[ids] @n.xdut.xcore.xmpb2.nsg13_hv_pmos[ids]
dc temp -40 125 5
let off = abs(v(xdut.cm) - v(xdut.vref))
let clampi = 1e6*max(abs(@n.xdut.xcore.xmcla2.nsg13_hv_nmos[ids]), abs(@n.xdut.xcore.xmclb2.nsg13_hv_nmos[ids]))
while k < length(off)
  if off[k] > 0.1
    let failed = 1
  end
  if clampi[k] > clampmax
    let clampmax = clampi[k]
  end
  let k = k + 1
end
* sweep point 13 is 25 C
let ia = @n.xdut.xcore.xmpa1.nsg13_hv_pmos[ids] + @n.xdut.xcore.xmpa2.nsg13_hv_pmos[ids]
let ib = @n.xdut.xcore.xmpb1.nsg13_hv_pmos[ids] + @n.xdut.xcore.xmpb2.nsg13_hv_pmos[ids]
let ratio = ia[13]/ib[13]
if const.failed = 0
  echo "clamp_max_ua = $&const.clampmax"
  echo "mpa_mpb_ratio_25c = $&ratio"
else
  echo "core_records: the core left its operating point"
end
.endc
.end
