dac loop: stage-1 gate-line loop broken at the follower gate (middlebrook)

.param vac=1
.param iac=0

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

* half the bits to x, half to dump
vt0 b0 0 {vdd}
vt1 b1 0 0
vt2 b2 0 {vdd}
vt3 b3 0 0
vt4 b4 0 {vdd}
vt5 b5 0 0
vt6 b6 0 {vdd}
vt7 b7 0 0
vd0 b0n 0 0
vd1 b1n 0 {vdd}
vd2 b2n 0 0
vd3 b3n 0 {vdd}
vd4 b4n 0 0
vd5 b5n 0 {vdd}
vd6 b6n 0 0
vd7 b7n 0 {vdd}
vx x 0 0.8

* loop output itr (reference cascode drain), loop input fg (the follower's gate, a port of the cell)
xdut vdda 0 itr fg vbn vcasn b0 b1 b2 b3 b4 b5 b6 b7 b0n b1n b2n b3n b4n b5n b6n b7n x dump ambsar_dac
vi fg itr dc 0 ac {vac}
ii 0 fg dc 0 ac {iac}

* the same block closed: its gate line checks the broken loop's operating point
iitrr itrr 0 800n
ritrr itrr 0 1g
xref vdda 0 itrr itrr vbn vcasn b0 b1 b2 b3 b4 b5 b6 b7 b0n b1n b2n b3n b4n b5n b6n b7n xr dumpr ambsar_dac
vxr xr 0 0.8

.control
set num_threads=1
op
let gline = v(xdut.g1)
let vitr = v(itr)
echo "v_itr = $&vitr"
echo "v_gline = $&gline"
let dg = 1e3*abs(v(xdut.g1) - v(xref.g1))
echo "closed_diff_mv = $&dg"
ac dec 20 1 1g
set pv = $curplot
alterparam vac = 0
alterparam iac = 1
reset
ac dec 20 1 1g
set pi = $curplot
let tv = -{$pv}.v(itr)/{$pv}.v(fg)
let ti = i(vi)/(1 - i(vi))
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = db(t)
let tph = 180*cph(t)/pi
let tph = tph - 360*floor((tph[0] + 180)/360)
meas ac tdc_db find tmag at=1
meas ac fu_hz when tmag=0 fall=last
meas ac phu find tph when tmag=0 fall=last
let pm = 180 + phu
let pm_deg = pm - 360*floor(pm/360)
echo "loop_gain_dc_db = $&tdc_db"
echo "ugf_hz = $&fu_hz"
echo "pm_deg = $&pm_deg"
* the loops bench's names for this loop (gline: the stage-1 gate line)
let dc_gain = 10^(tdc_db/20)
echo "pm_deg_gline = $&pm_deg"
echo "dc_gain_gline = $&dc_gain"
* itr must act as a diode node for the iunit: at a loop gain of 100 a trim step moves it a hundredth as far as
* it would move the open node, so the iunit's output keeps its headroom over the whole trim range
let min_gain = 100
echo "min_gain_gline = $&min_gain"
.endc
.end
