ambsar_cmp loop gain of the reset loop and of the input bound

.param vac=1
.param iac=0
.param inet=0
.param rston=1

vdda vdda 0 {vdd}
vrst rst 0 {rston*vddd}
vrstn rstn 0 {(1-rston)*vddd}

inet 0 x {inet}
rsrc vdda x 20meg
rsnk x 0 20meg
cx x 0 0.7p
ccmp cmp 0 10f

* every loop passes through the first inverter's gate: broken there, with
* voltage and current injection (middlebrook), loop output x, loop input xi
xin vdda 0 xi y yp ambsar_cmp_input
xloop vdda 0 x y yp rst rstn cmp ambsar_cmp_loop
vi x xi dc 0 ac {vac}
ii 0 xi dc 0 ac {iac}

* the same cell closed, under the same current: its x checks the broken loop's operating point
xref vdda 0 xr rst rstn cmpr ambsar_cmp
iref 0 xr {inet}
rrsrc vdda xr 20meg
rrsnk xr 0 20meg
cxr xr 0 0.7p
ccmpr cmpr 0 10f

.control
set worst = 180
set pmreset = 180
set pmsink = 180
set pmsource = 180
* reset loop, balanced and overdriven; the bound released, sinking (pmos follower
* on) and sourcing (nmos follower on)
set rl = ( 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 )
set cl = ( 0 51.2e-6 20e-6 -20e-6 -51.2e-6 51.2e-6 35e-6 20e-6 10e-6 5e-6 2e-6 1e-6 0.3e-6 -0.3e-6 -1e-6 -5e-6 -20e-6 -35e-6 -51.2e-6 )
let case = 1
while case le 19
  set rston = $rl[$&case]
  set cur = $cl[$&case]
  alterparam rston = $rston
  alterparam inet = $cur
  alterparam vac = 1
  alterparam iac = 0
  reset
  op
  let vx = v(x)
  set vx = "$&vx"
  let dx = 1e3*abs(v(x) - v(xr))
  set dx = "$&dx"
  ac dec 40 1k 100g
  set pv = $curplot
  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 40 1k 100g
  set pi = $curplot
  let tv = -{$pv}.v(x)/{$pv}.v(xi)
  let ti = i(vi)/(1 + i(vi))
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tmag = db(t)
  let tph = 180*cph(t)/pi
  let tph = tph - 360*floor((tph[0] + 180)/360)
  meas ac tdc find tmag at=1k
  meas ac tmax max tmag
  if tmax gt 0
    meas ac fu when tmag=0 fall=last
    meas ac phu find tph when tmag=0 fall=last
    let pm = 180 + phu
  else
    let fu = 0
    let pm = 180
  end
  echo "loop $&case inet $cur rst $rston x $vx closed_diff_mv $dx dc_gain_db $&tdc fu_hz $&fu pm_deg $&pm"
  if pm lt $worst
    set worst = "$&pm"
  end
  if $rston gt 0.5
    if pm lt $pmreset
      set pmreset = "$&pm"
    end
  else
    if $cur gt 0
      if pm lt $pmsink
        set pmsink = "$&pm"
      end
    else
      if pm lt $pmsource
        set pmsource = "$&pm"
      end
    end
  end
  destroy $pv
  let case = case + 1
end
echo "pm_reset_deg = $pmreset"
echo "pm_bound_sink_deg = $pmsink"
echo "pm_bound_source_deg = $pmsource"
echo "pm_deg = $worst"
.endc
.end
