ambsar_th held current, pedestal, droop and output resistance

.param lsb=200n tp=2.5u th=0.5u tfirst=1.5u
* x's window: 0.62 V up to 1.0 V at 1.62 V and 1.16 V at 1.98 V
.param xsel=0 vx={xsel == 0 ? 0.8 : (xsel == 1 ? 0.62 : 1.0 + 0.444*(vdd - 1.62))}
.param s1={tfirst+tp-th} s2={s1+tp} s3={s2+tp} s4={s3+tp}

vdda vdda 0 {vdd}
vss vss 0 0

* bias stand-in
ibias vdda vbn 2u
xbc vbn vcasn nbm vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xbd nbm vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
icas vdda vcasn 2u
xbk vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

* input: a full-scale step, then 0.5, 17.5, 136.5 and 255.5 lsb, one a cycle
iin iin vss pwl(0 0 1u 0 {1u+5n} 51.2u
+ {s1} 51.2u {s1+5n} {0.5*lsb}
+ {s2} {0.5*lsb} {s2+5n} {17.5*lsb}
+ {s3} {17.5*lsb} {s3+5n} {136.5*lsb}
+ {s4} {136.5*lsb} {s4+5n} {255.5*lsb})
rsrc iin vss 20meg
csrc iin vss 0.5p

* summing node held by the comparator's reset
vx xs vss {vx}
rx xs x 2k
cx x vss 0.3p

* phases as the drivers give them: the gate switch opens 2.4 ns before the drain moves from the
* input to x on one edge; back to track, the drain moves on one edge and the gate switch closes 2 ns later
vsmp smp vss pulse({vdd} 0 {tfirst} 1n 1n {tp-th+2.4n} {tp})
vsmpn smpn vss pulse(0 {vdd} {tfirst} 1n 1n {tp-th+2.4n} {tp})
vhld hld vss pulse(0 {vdd} {tfirst+2.4n} 1n 1n {tp-th-2.4n} {tp})
vhldn hldn vss pulse({vdd} 0 {tfirst+2.4n} 1n 1n {tp-th-2.4n} {tp})
vtrk trk vss pulse({vdd} 0 {tfirst+2.4n} 1n 1n {tp-th-2.4n} {tp})
vtrkn trkn vss pulse(0 {vdd} {tfirst+2.4n} 1n 1n {tp-th-2.4n} {tp})

xth vdda vss iin x vbn vcasn smp smpn trk trkn hld hldn ambsar_th

.control
set num_threads=1
save v(iin) i(vx) v(xs)
set errw = 0
set pedw = 0
set droopw = 0
set movew = 0
foreach xs 0 1 2
  alterparam xsel = $xs
  reset
  tran 1n 13.5u
  meas tran vxs find v(xs) at=1u
  set k = 0
  foreach inp 256 0.5 17.5 136.5 255.5
    let h = 1.5e-6 + $k*2.5e-6
    let ta = h - 2e-9
    let tb = h + 100e-9
    let tc = h + 200e-9
    let td = h + 1.89e-6
    let te = h + 1.99e-6
    meas tran vtr find v(iin) at=$&ta
    meas tran ih1 avg i(vx) from=$&tb to=$&tc
    meas tran ih2 avg i(vx) from=$&td to=$&te
    meas tran vmax max v(iin) from=$&h to=$&te
    meas tran vmin min v(iin) from=$&h to=$&te
    meas tran vhd avg v(iin) from=$&tb to=$&te
    let iinval = $inp*200e-9
    let err = (ih1 - iinval)/200e-9
    let ped = (ih1 - iinval - vtr/20e6)/200e-9
    let droop = abs(ih2 - ih1)/200e-9
    let glitch = 1e3*max(vmax - vtr, vtr - vmin)
    let move = 1e3*abs(vhd - vtr)
    let code = $inp*10
    if $xs = 0
      echo "held_minus_iin_lsb_$&code = $&err"
      echo "pedestal_lsb_$&code = $&ped"
      echo "droop_lsb_$&code = $&droop"
      echo "iin_move_mv_$&code = $&move"
      echo "iin_glitch_mv_$&code = $&glitch"
      echo "iin_track_v_$&code = $&vtr"
      let w = max(abs(err), $errw)
      set errw = "$&w"
      let w = max(abs(ped), $pedw)
      set pedw = "$&w"
      let w = max(droop, $droopw)
      set droopw = "$&w"
      let w = max(move, $movew)
      set movew = "$&w"
      if $k = 1
        let a = abs(err)
        echo "held_error_zero_lsb = $&a"
      end
      if $k = 4
        let a = abs(err)
        echo "held_error_fs_lsb = $&a"
        let a = abs(ped)
        echo "pedestal_fs_lsb = $&a"
      end
    end
    if $k = 4
      echo "held_minus_iin_lsb_2555_x$xs = $&err"
      set held$xs = "$&ih1"
      set vx$xs = "$&vxs"
    end
    let k = $k + 1
    set k = "$&k"
  end
end
echo "held_minus_iin_lsb_worst = $errw"
echo "pedestal_lsb_worst = $pedw"
echo "droop_lsb_worst = $droopw"
echo "iin_move_mv_worst = $movew"
let rout = abs(($vx2 - $vx1)/($held2 - $held1))/1e6
echo "rout_mohm = $&rout"
.endc

.end
