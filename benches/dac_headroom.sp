dac headroom: V_DS - V_DSsat of every stack device of the dac, worst of each kind (schematic only)

* device names: run with --schematic (an extracted netlist renumbers its devices)
* the same stand-ins and conditions as dac_bits: code 255 with x at 0.55 v and at vdda - 0.6 v, code 0 with x at
* 0.8 v; a unit's two series halves count as one device and are judged by the drain half; the steering
* switches work in triode and are left out; diodes are in (their v_ds is their v_gs)

vdda vdda 0 {vdd}
vbias vbias 0 {vdd}

* bias stand-in
ibias vbias vbn 2u
xbc vbn vcasn nbm 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xbd nbm vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
icas vbias vcasn 2u
xbk vcasn vcasn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

* iunit stand-in
iitr itr 0 800n
ritr itr 0 1g

* bit controls: every bit on (code 255)

vt0 b0 0 {vdd}
vt1 b1 0 {vdd}
vt2 b2 0 {vdd}
vt3 b3 0 {vdd}
vt4 b4 0 {vdd}
vt5 b5 0 {vdd}
vt6 b6 0 {vdd}
vt7 b7 0 {vdd}
vd0 b0n 0 0
vd1 b1n 0 0
vd2 b2n 0 0
vd3 b3n 0 0
vd4 b4n 0 0
vd5 b5n 0 0
vd6 b6n 0 0
vd7 b7n 0 0

vx x 0 0.55

xdut vdda 0 itr itr vbn vcasn b0 b1 b2 b3 b4 b5 b6 b7 b0n b1n b2n b3n b4n b5n b6n b7n x dump ambsar_dac

.control
set num_threads=1
let vd = 0
op
let const.vd = v(vdda)
setplot const

* least margin of each kind in volts, the device and condition that gave it, and the devices of each kind
let m_s1_unit = 10
let m_s1_cascode = 10
let m_ref_cascode = 10
let m_s2_unit = 10
let m_s2_out_cascode = 10
let m_s2_diode_cascode = 10
let m_follower = 10
let m_follower_sink = 10
let m_dump = 10
set at_s1_unit = "none"
set at_s1_cascode = "none"
set at_ref_cascode = "none"
set at_s2_unit = "none"
set at_s2_out_cascode = "none"
set at_s2_diode_cascode = "none"
set at_follower = "none"
set at_follower_sink = "none"
set at_dump = "none"
set l_s1_unit = ( xr0_1 xr0_2 xr0_3 xr0_4 xp0 xp1_1 xp1_2 xp2_1 xp2_2 xp2_3 xp2_4 xp3_1 xp3_2 xp3_3 xp3_4 xp3_5 xp3_6 xp3_7 xp3_8 xp4_1 xp4_2 xp4_3 xp4_4 xp4_5 xp4_6 xp4_7 xp4_8 xp5_1 xp5_2 xp5_3 xp5_4 xp5_5 xp5_6 xp5_7 xp5_8 xp5_9 xp5_10 xp5_11 xp5_12 xp5_13 xp5_14 xp5_15 xp5_16 xp6_1 xp6_2 xp6_3 xp6_4 xp6_5 xp6_6 xp6_7 xp6_8 xp6_9 xp6_10 xp6_11 xp6_12 xp6_13 xp6_14 xp6_15 xp6_16 xp7_1 xp7_2 xp7_3 xp7_4 xp7_5 xp7_6 xp7_7 xp7_8 xp7_9 xp7_10 xp7_11 xp7_12 xp7_13 xp7_14 xp7_15 xp7_16 xp7_17 xp7_18 xp7_19 xp7_20 xp7_21 xp7_22 xp7_23 xp7_24 xp7_25 xp7_26 xp7_27 xp7_28 xp7_29 xp7_30 xp7_31 xp7_32 )
set l_s1_cascode = ( xpc0 xpc1_1 xpc1_2 xpc2_1 xpc2_2 xpc2_3 xpc2_4 xpc3_1 xpc3_2 xpc3_3 xpc3_4 xpc3_5 xpc3_6 xpc3_7 xpc3_8 xpc4_1 xpc4_2 xpc4_3 xpc4_4 xpc4_5 xpc4_6 xpc4_7 xpc4_8 xpc5_1 xpc5_2 xpc5_3 xpc5_4 xpc5_5 xpc5_6 xpc5_7 xpc5_8 xpc5_9 xpc5_10 xpc5_11 xpc5_12 xpc5_13 xpc5_14 xpc5_15 xpc5_16 xpc6_1 xpc6_2 xpc6_3 xpc6_4 xpc6_5 xpc6_6 xpc6_7 xpc6_8 xpc6_9 xpc6_10 xpc6_11 xpc6_12 xpc6_13 xpc6_14 xpc6_15 xpc6_16 xpc7_1 xpc7_2 xpc7_3 xpc7_4 xpc7_5 xpc7_6 xpc7_7 xpc7_8 xpc7_9 xpc7_10 xpc7_11 xpc7_12 xpc7_13 xpc7_14 xpc7_15 xpc7_16 xpc7_17 xpc7_18 xpc7_19 xpc7_20 xpc7_21 xpc7_22 xpc7_23 xpc7_24 xpc7_25 xpc7_26 xpc7_27 xpc7_28 xpc7_29 xpc7_30 xpc7_31 xpc7_32 )
set l_ref_cascode = ( xrc_1 xrc_2 xrc_3 xrc_4 )
set l_s2_unit = ( xd0_1 xd0_2 xo0_1 xo0_2 xd1_1 xd1_2 xo1_1 xo1_2 xd2_1 xd2_2 xo2_1 xo2_2 xd3_1 xd3_2 xo3_1 xo3_2 xd4_1 xd4_2 xo4_1 xo4_2 xo4_3 xo4_4 xd5_1 xd5_2 xo5_1 xo5_2 xd6_1 xd6_2 xo6_1 xo6_2 xo6_3 xo6_4 xd7_1 xd7_2 xo7_1 xo7_2 xo7_3 xo7_4 )
set l_s2_out_cascode = ( xoc0 xoc1 xoc2 xoc3 xoc4 xoc5 xoc6 xoc7 )
set l_s2_diode_cascode = ( xdc0 xdc1 xdc2 xdc3 xdc4 xdc5 xdc6 xdc7 )
set l_follower = ( xf )
set l_follower_sink = ( xfs1 xfs2 )
set l_dump = ( xdf )

* the three conditions
let cx = vector(3)
let cx[0] = 0.55
let cx[1] = vd - 0.6
let cx[2] = 0.8
let cc = vector(3)
let cc[0] = 1
let cc[1] = 1
let cc[2] = 0
set cname = ( code255_x0.55 code255_xtop code0_x0.8 )
let ic = 0
foreach cn $cname
  let vxv = const.cx[ic]
  let von = const.cc[ic]*const.vd
  let voff = (1 - const.cc[ic])*const.vd
  alter vx dc = vxv
  let j = 0
  while j < 8
    alter vt$&j dc = von
    alter vd$&j dc = voff
    let j = j + 1
  end
  op

  * stage-1 unit, drain half
  foreach dv $l_s1_unit
    let hr = abs(@m.xdut.{$dv}.xb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$dv}.xb.msky130_fd_pr__pfet_01v8[vdsat])
    if hr < const.m_s1_unit
      let const.m_s1_unit = hr
      set at_s1_unit = "$dv $cn"
    end
  end
  * stage-1 cascode
  foreach dv $l_s1_cascode
    let hr = abs(@m.xdut.{$dv}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$dv}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if hr < const.m_s1_cascode
      let const.m_s1_cascode = hr
      set at_s1_cascode = "$dv $cn"
    end
  end
  * reference cascode
  foreach dv $l_ref_cascode
    let hr = abs(@m.xdut.{$dv}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$dv}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if hr < const.m_ref_cascode
      let const.m_ref_cascode = hr
      set at_ref_cascode = "$dv $cn"
    end
  end
  * stage-2 unit (diode and output units), drain half
  foreach dv $l_s2_unit
    let hr = abs(@m.xdut.{$dv}.xa.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$dv}.xa.msky130_fd_pr__nfet_01v8[vdsat])
    if hr < const.m_s2_unit
      let const.m_s2_unit = hr
      set at_s2_unit = "$dv $cn"
    end
  end
  * stage-2 output cascode
  foreach dv $l_s2_out_cascode
    let hr = abs(@m.xdut.{$dv}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$dv}.msky130_fd_pr__nfet_01v8[vdsat])
    if hr < const.m_s2_out_cascode
      let const.m_s2_out_cascode = hr
      set at_s2_out_cascode = "$dv $cn"
    end
  end
  * stage-2 diode cascode
  foreach dv $l_s2_diode_cascode
    let hr = abs(@m.xdut.{$dv}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$dv}.msky130_fd_pr__nfet_01v8[vdsat])
    if hr < const.m_s2_diode_cascode
      let const.m_s2_diode_cascode = hr
      set at_s2_diode_cascode = "$dv $cn"
    end
  end
  * follower
  foreach dv $l_follower
    let hr = abs(@m.xdut.{$dv}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.{$dv}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    if hr < const.m_follower
      let const.m_follower = hr
      set at_follower = "$dv $cn"
    end
  end
  * follower sink
  foreach dv $l_follower_sink
    let hr = abs(@m.xdut.{$dv}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$dv}.msky130_fd_pr__nfet_01v8[vdsat])
    if hr < const.m_follower_sink
      let const.m_follower_sink = hr
      set at_follower_sink = "$dv $cn"
    end
  end
  * dump device
  foreach dv $l_dump
    let hr = abs(@m.xdut.{$dv}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$dv}.msky130_fd_pr__nfet_01v8[vdsat])
    if hr < const.m_dump
      let const.m_dump = hr
      set at_dump = "$dv $cn"
    end
  end
  setplot const
  let ic = ic + 1
end

setplot const
* margins in mv; the device and condition on the line after each
let m_worst = 10
let mv = 1e3*m_s1_unit
echo "margin_s1_unit_mv = $&mv"
echo "worst device of s1_unit: $at_s1_unit"
if m_s1_unit < m_worst
  let m_worst = m_s1_unit
  set at_worst = "$at_s1_unit"
end
let mv = 1e3*m_s1_cascode
echo "margin_s1_cascode_mv = $&mv"
echo "worst device of s1_cascode: $at_s1_cascode"
if m_s1_cascode < m_worst
  let m_worst = m_s1_cascode
  set at_worst = "$at_s1_cascode"
end
let mv = 1e3*m_ref_cascode
echo "margin_ref_cascode_mv = $&mv"
echo "worst device of ref_cascode: $at_ref_cascode"
if m_ref_cascode < m_worst
  let m_worst = m_ref_cascode
  set at_worst = "$at_ref_cascode"
end
let mv = 1e3*m_s2_unit
echo "margin_s2_unit_mv = $&mv"
echo "worst device of s2_unit: $at_s2_unit"
if m_s2_unit < m_worst
  let m_worst = m_s2_unit
  set at_worst = "$at_s2_unit"
end
let mv = 1e3*m_s2_out_cascode
echo "margin_s2_out_cascode_mv = $&mv"
echo "worst device of s2_out_cascode: $at_s2_out_cascode"
if m_s2_out_cascode < m_worst
  let m_worst = m_s2_out_cascode
  set at_worst = "$at_s2_out_cascode"
end
let mv = 1e3*m_s2_diode_cascode
echo "margin_s2_diode_cascode_mv = $&mv"
echo "worst device of s2_diode_cascode: $at_s2_diode_cascode"
if m_s2_diode_cascode < m_worst
  let m_worst = m_s2_diode_cascode
  set at_worst = "$at_s2_diode_cascode"
end
let mv = 1e3*m_follower
echo "margin_follower_mv = $&mv"
echo "worst device of follower: $at_follower"
if m_follower < m_worst
  let m_worst = m_follower
  set at_worst = "$at_follower"
end
let mv = 1e3*m_follower_sink
echo "margin_follower_sink_mv = $&mv"
echo "worst device of follower_sink: $at_follower_sink"
if m_follower_sink < m_worst
  let m_worst = m_follower_sink
  set at_worst = "$at_follower_sink"
end
let mv = 1e3*m_dump
echo "margin_dump_mv = $&mv"
echo "worst device of dump: $at_dump"
if m_dump < m_worst
  let m_worst = m_dump
  set at_worst = "$at_dump"
end
let mv = 1e3*m_worst
echo "margin_worst_mv = $&mv"
echo "worst device of all: $at_worst"
.endc
.end
