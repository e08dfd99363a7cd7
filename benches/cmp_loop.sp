ambsar_cmp loop gain of the reset loop and of the input bound, sinking and sourcing

.param vac=1
.param iac=0
.param inet=0
.param rston=1

vdda vdda 0 {vdd}
vrst rst 0 {rston*vdd}
vrstn rstn 0 {(1-rston)*vdd}

inet 0 x {inet}
rsrc vdda x 20meg
rsnk x 0 20meg
cx x 0 0.7p
ccmp cmp 0 10f

* every loop passes through the first inverter's gate: broken there, with
* voltage and current injection (middlebrook), loop output x, loop input xi
xin vdda 0 xi y ym yp ambsar_cmp_input
xloop vdda 0 x y ym yp rst rstn cmp ambsar_cmp_loop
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
set num_threads=1
* least dc loop gain that each loop needs: 1 at every case up to 51.2 ua, since below
* it x is held by the follower's own gate-source voltage, not by the first inverter
set minreset = 1
set minsink = 1
set minsource = 1

set pmreset = 180
set pmsink = 180
set pmsource = 180
set gainreset = 1e9
set gainsink = 1e9
set gainsource = 1e9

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
  let vyp = v(yp)
  set vyp = "$&vyp"
  let dx = 1e3*abs(v(x) - v(xr))
  set dx = "$&dx"
  ac dec 40 1k 100g
  set pv = $curplot
  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 40 1k 100g
  let tv = -{$pv}.v(x)/{$pv}.v(xi)
  let ti = i(vi)/(1 + i(vi))
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tmag = db(t)
  let tph = 180*cph(t)/pi
  let tph = tph - 360*floor((tph[0] + 180)/360)
  let gdc = mag(t[0])

  * every unity crossing: the first by the phase lag from dc; a later one, met after
  * the phase may have wound round the origin inside the unit circle (the bound's
  * capacitive paths bring the gain back near 1 at some ghz), by its distance from -1
  let pm = 180
  let fu = 0
  let first = 1
  let n = length(tmag)
  let k = 1
  while k lt n
    let km = k - 1
    let above = tmag[km] ge 0
    let now = tmag[k] ge 0
    if above ne now
      let frac = tmag[km]/(tmag[km] - tmag[k])
      let ph = tph[km] + frac*(tph[k] - tph[km])
      if first gt 0
        let m = 180 + ph
        let first = 0
      else
        let w = ph - 360*floor((ph + 180)/360)
        let m = 180 - abs(w)
      end
      if m lt pm
        let pm = m
        let fu = frequency[km] + frac*(frequency[k] - frequency[km])
      end
    end
    let k = k + 1
  end
  let tdc = db(gdc)
  echo "loop $&case inet $cur rst $rston x $vx yp $vyp closed_diff_mv $dx dc_gain_db $&tdc fu_hz $&fu pm_deg $&pm"

  if $rston gt 0.5
    if pm lt $pmreset
      set pmreset = "$&pm"
    end
    if gdc lt $gainreset
      set gainreset = "$&gdc"
    end
  else
    if $cur gt 0
      if pm lt $pmsink
        set pmsink = "$&pm"
      end
      if gdc lt $gainsink
        set gainsink = "$&gdc"
      end
    else
      if pm lt $pmsource
        set pmsource = "$&pm"
      end
      if gdc lt $gainsource
        set gainsource = "$&gdc"
      end
    end
  end
  destroy $pv
  let case = case + 1
end

let worst = $pmreset
if $pmsink lt worst
  let worst = $pmsink
end
if $pmsource lt worst
  let worst = $pmsource
end
echo "pm_deg_reset = $pmreset"
echo "dc_gain_reset = $gainreset"
echo "min_gain_reset = $minreset"
echo "pm_deg_sink = $pmsink"
echo "dc_gain_sink = $gainsink"
echo "min_gain_sink = $minsink"
echo "pm_deg_source = $pmsource"
echo "dc_gain_source = $gainsource"
echo "min_gain_source = $minsource"
echo "pm_deg = $&worst"
.endc
.end
