ambsar_th track and booster loop gains, each broken at one point, and sampled noise

.param ifs=0 iinp={51.2u*ifs} vac=1 iac=0 anz=0 bvac=0 biac=0 hold=0 ghv=1

vdda vdda 0 {vdd}
vss vss 0 0

* bias stand-in
ibias vdda vbn 2u
xbc vbn vcasn nbm vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xbd nbm vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
icas vdda vcasn 2u
xbk vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

iin iin vss {iinp}
rsrc iin vss 20meg
csrc iin vss 0.5p

vx xs vss dc 0.8 ac {anz}
rx xs x 2k
cx x vss 0.3p

vsmp smp vss {vdd*(1-hold)}
vsmpn smpn vss {vdd*hold}
vtrk trk vss {vdd*(1-hold)}
vtrkn trkn vss {vdd*hold}
vhld hld vss {vdd*hold}
vhldn hldn vss {vdd*(1-hold)}

* the cell with both loops opened: the track loop between the gate switch (gs) and the memory
* gate (g), the booster loop between its output (vcpo) and the cascode gate (vcp); vi and ii
* inject in turn, and each return ratio follows from both runs. In hold the gate is held by a
* source at its track level.
.include spice/ambsar_th.spice
xcore vdda vss iin x vbn vcasn trk trkn hld hldn g m d1 vcp ambsar_th_core
xgate vdda vss m gs smp smpn ambsar_th_gate
xboost vdda vss d1 vcpo g vbn vcasn ambsar_th_boost
vi gs g dc 0 ac {vac}
ii vss g dc 0 ac {iac}
vbi vcpo vcp dc 0 ac {bvac}
vgh gfix vss {ghv}
rgh gfix g {hold > 0.5 ? 1 : 1e12}
ibi vss vcp dc 0 ac {biac}

.control
set num_threads=1
set pmw = 180
set fuw = 1e12
set gw = 1e12
foreach ib 0 1
  alterparam ifs = $ib
  set nm = zero
  if $ib = 1
    set nm = fs
  end
  alterparam vac = 1
  alterparam iac = 0
  reset
  ac dec 40 1k 10g
  let vb1 = v(g)
  let i1 = i(vi)
  set p1 = "$curplot"
  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 40 1k 10g
  let vb2 = v(g)
  let tl = {$p1}.vb1/({$p1}.i1*vb2 - {$p1}.vb1*{$p1}.vb1) - 1
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  meas ac fu when tmag=1 fall=1
  meas ac phu find tph at=$&fu
  let pm = 180 + phu
  let fumhz = fu/1e6
  let t0 = tmag[0]
  echo "track_dc_gain_$nm = $&t0"
  echo "track_pm_deg_$nm = $&pm"
  echo "track_ugf_mhz_$nm = $&fumhz"
  let w = min(pm, $pmw)
  set pmw = "$&w"
  let w = min(fumhz, $fuw)
  set fuw = "$&w"
  let w = min(t0, $gw)
  set gw = "$&w"
end
echo "ugf_mhz = $fuw"
echo "pm_deg_track = $pmw"
echo "dc_gain_track = $gw"
* the tracked current's gain error over full scale is 256/T lsb: 0.5 lsb, the converter's inl budget
echo "min_gain_track = 512"

* booster loop, in track and in hold (gate held at its track level), at zero (0) and full scale (1)
set bpmw = 180
set bgw = 1e12
foreach ph 0 1
  foreach ib 0 1
    alterparam hold = 0
    alterparam ifs = $ib
    alterparam vac = 0
    alterparam iac = 0
    alterparam bvac = 0
    alterparam biac = 0
    reset
    op
    let gtr = v(g)
    set gtrs = "$&gtr"
    alterparam hold = $ph
    alterparam ghv = $gtrs
    alterparam bvac = 1
    reset
    ac dec 40 1k 10g
    let vb1 = v(vcp)
    let i1 = i(vbi)
    set p1 = "$curplot"
    alterparam bvac = 0
    alterparam biac = 1
    reset
    ac dec 40 1k 10g
    let vb2 = v(vcp)
    let tl = {$p1}.vb1/({$p1}.i1*vb2 - {$p1}.vb1*{$p1}.vb1) - 1
    let tmag = mag(tl)
    let tph = 180/pi*cph(tl)
    meas ac bfu when tmag=1 fall=1
    meas ac bphu find tph at=$&bfu
    let pm = 180 + bphu
    let t0 = tmag[0]
    let fumhz = bfu/1e6
    set tag = track
    if $ph = 1
      set tag = hold
    end
    set tag = "$tag$ib"
    echo "boost_dc_gain_$tag = $&t0"
    echo "boost_pm_deg_$tag = $&pm"
    echo "boost_ugf_mhz_$tag = $&fumhz"
    let w = min(pm, $bpmw)
    set bpmw = "$&w"
    let w = min(t0, $bgw)
    set bgw = "$&w"
  end
end
echo "boost_pm_deg = $bpmw"
echo "pm_deg_boost = $bpmw"
echo "dc_gain_boost = $bgw"
* the output resistance is about the booster's gain times 0.3 mohm at zero input, where the gain is
* least (0.48 mohm with the cascode's gate held, times 0.63 by the sense current's share): 25 mohm
* needs 80
echo "min_gain_boost = 80"
let w = min($pmw, $bpmw)
echo "pm_deg = $&w"

* headroom: v_ds - v_dsat of each stack's devices, in track and in hold (gate held at its track
* level), at zero (0) and full scale (1); diodes are left out
set hrw = 1
foreach ph 0 1
  foreach ib 0 1
    alterparam vac = 0
    alterparam iac = 0
    alterparam bvac = 0
    alterparam biac = 0
    alterparam hold = 0
    alterparam ifs = $ib
    reset
    op
    let gtr = v(g)
    set gtrs = "$&gtr"
    alterparam hold = $ph
    alterparam ghv = $gtrs
    reset
    op
    set tag = track
    if $ph = 1
      set tag = hold
    end
    set tag = "$tag$ib"
    let hr = abs(@m.xcore.xmem.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xmem.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    echo "vds_margin_mem_$tag = $&hr"
    let w = min(hr, $hrw)
    set hrw = "$&w"
    let hr = abs(@m.xcore.xcas.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xcas.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    echo "vds_margin_cas_$tag = $&hr"
    let w = min(hr, $hrw)
    set hrw = "$&w"
    let hr = abs(@m.xcore.xjcj1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xjcj1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    echo "vds_margin_jcas_$tag = $&hr"
    let w = min(hr, $hrw)
    set hrw = "$&w"
    let hr = abs(@m.xcore.xjdj1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xjdj1.msky130_fd_pr__nfet_01v8[vdsat])
    echo "vds_margin_jlow_$tag = $&hr"
    let w = min(hr, $hrw)
    set hrw = "$&w"
    let hr = abs(@m.xcore.xjcr1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xjcr1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    echo "vds_margin_repcas_$tag = $&hr"
    let w = min(hr, $hrw)
    set hrw = "$&w"
    let hr = abs(@m.xcore.xjdr1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xjdr1.msky130_fd_pr__nfet_01v8[vdsat])
    echo "vds_margin_replow_$tag = $&hr"
    let w = min(hr, $hrw)
    set hrw = "$&w"
    let hr = abs(@m.xboost.xsen.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xboost.xsen.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    echo "vds_margin_sense_$tag = $&hr"
    let w = min(hr, $hrw)
    set hrw = "$&w"
    let hr = abs(@m.xboost.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xboost.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
    echo "vds_margin_mirror_$tag = $&hr"
    let w = min(hr, $hrw)
    set hrw = "$&w"
    let hr = abs(@m.xboost.xmc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xboost.xmc.msky130_fd_pr__nfet_01v8[vdsat])
    echo "vds_margin_mirrorcas_$tag = $&hr"
    let w = min(hr, $hrw)
    set hrw = "$&w"
    let hr = abs(@m.xboost.xjcp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xboost.xjcp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    echo "vds_margin_loadcas_$tag = $&hr"
    let w = min(hr, $hrw)
    set hrw = "$&w"
    let hr = abs(@m.xboost.xjdp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xboost.xjdp.msky130_fd_pr__nfet_01v8[vdsat])
    echo "vds_margin_loadlow_$tag = $&hr"
    let w = min(hr, $hrw)
    set hrw = "$&w"
    let hr = abs(@m.xboost.xpl.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xboost.xpl.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    echo "vds_margin_load_$tag = $&hr"
    let w = min(hr, $hrw)
    set hrw = "$&w"
  end
end
echo "vds_margin_worst = $hrw"

* noise held on the gate in track at full scale, referred to the held current by the
* memory's gm (gate step for one lsb of input)
alterparam vac = 0
alterparam iac = 0
alterparam bvac = 0
alterparam biac = 0
alterparam hold = 0
alterparam ifs = 1
reset
op
let g0 = v(g)
set g0s = "$&g0"
alterparam ifs = 1.00390625
reset
op
let gm = 200e-9/abs($g0s - v(g))
set gms = "$&gm"

alterparam anz = 1
reset
noise v(g) vx dec 20 1k 10g
let vn = onoise_total
let inoise = $gms*vn
let inoise_lsb = inoise/200e-9
let gm_us = $gms*1e6
let vn_uv = vn*1e6
echo "gm_us = $&gm_us"
echo "gate_noise_uv = $&vn_uv"
echo "noise_lsb_rms = $&inoise_lsb"
noise v(g) vx dec 20 100k 10g
let vn = onoise_total
let inoise_lsb = $gms*vn/200e-9
echo "noise_above_100k_lsb_rms = $&inoise_lsb"
.endc

.end
