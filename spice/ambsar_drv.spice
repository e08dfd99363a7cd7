.subckt ambsar_drv_inv vdd vss a y wn=0.5 wp=1 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
.ends ambsar_drv_inv

.subckt ambsar_drv_nand vdd vss a b y
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xna y a m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends ambsar_drv_nand

.subckt ambsar_drv_nor vdd vss a b y
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
.ends ambsar_drv_nor

* about 1 ns at tt: two long-channel inverters
.subckt ambsar_drv_delay vdd vss a y
x1 vdd vss a m ambsar_drv_inv wn=0.42 wp=0.84 l=1
x2 vdd vss m y ambsar_drv_inv wn=0.42 wp=0.84 l=1
.ends ambsar_drv_delay

* vddd to vdda: pull-downs from the input and its vddd complement, cross-coupled pull-ups. The nmos are 2.4
* times as wide as the pmos, so they win with 1.62 v on their gates against 1.98 v on the pmos, sf included
.subckt ambsar_drv_shift vdda vddd vss a y
xi vddd vss a an ambsar_drv_inv
xna o a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xnb on an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xpa o on vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xpb on o vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xo vdda vss o y ambsar_drv_inv
.ends ambsar_drv_shift

* one bit: bx rises at once and falls late, bxn the other way, so the bit is never stopped
.subckt ambsar_drv_bit vdd vss bl b bn
xd1 vdd vss bl d1 ambsar_drv_delay
xd2 vdd vss d1 d ambsar_drv_delay
xo vdd vss bl d on ambsar_drv_nor
xa vdd vss bl d an ambsar_drv_nand
xbo vdd vss on b ambsar_drv_inv wn=1 wp=2
xbn1 vdd vss an an1 ambsar_drv_inv wn=0.5 wp=1
xbn2 vdd vss an1 bn ambsar_drv_inv wn=1 wp=2
.ends ambsar_drv_bit

.subckt ambsar_drv vdda vddd vss trkl rstl b0l b1l b2l b3l b4l b5l b6l b7l smp smpn trk trkn hld hldn rst rstn b0 b1 b2 b3 b4 b5 b6 b7 b0n b1n b2n b3n b4n b5n b6n b7n

* the track-and-hold's and the comparator's switches have pmos halves on vdda, so their phases run on vdda
* from one level shift each: a gate at a vddd below vdda leaves those pmos conducting at fast and hot
xlt vdda vddd vss trkl trks ambsar_drv_shift
xlr vdda vddd vss rstl rsts ambsar_drv_shift

* comparator reset, both polarities from one node
xr1 vdda vss rsts r1 ambsar_drv_inv
xr2 vdda vss r1 rst ambsar_drv_inv wn=1 wp=2
xr3 vdda vss r1 r2 ambsar_drv_inv
xr4 vdda vss r2 rstn ambsar_drv_inv wn=1 wp=2

* track and hold phases: d1 and d2 are trks delayed by one and two steps of about 2.5 ns
xt1 vdda vss trks t1 ambsar_drv_delay
xt2 vdda vss t1 d1 ambsar_drv_delay
xt3 vdda vss d1 t3 ambsar_drv_delay
xt4 vdda vss t3 d2 ambsar_drv_delay
* smp = trks and d2: the gate switch opens first and closes last
xsa vdda vss trks d2 smpa ambsar_drv_nand
xsb vdda vss smpa smp ambsar_drv_inv wn=1 wp=2
xsc vdda vss smp smpn ambsar_drv_inv wn=1 wp=2
* trk = trks or d1: the drain leaves the input as it reaches x, one step after the gate switch opens;
* an overlap there shorts the input to x
xka vdda vss trks d1 trka ambsar_drv_nor
xkb vdda vss trka trk ambsar_drv_inv wn=1 wp=2
xkc vdda vss trk trkn ambsar_drv_inv wn=1 wp=2
* hld = not d1: on the hold edge with trk, and a step after trk on the track edge
xha vdda vss d1 h1 ambsar_drv_inv
xhb vdda vss h1 h2 ambsar_drv_inv
xhc vdda vss h2 hld ambsar_drv_inv wn=1 wp=2
xhd vdda vss h1 hldn ambsar_drv_inv wn=1 wp=2

* dac bits
xb0 vddd vss b0l b0 b0n ambsar_drv_bit
xb1 vddd vss b1l b1 b1n ambsar_drv_bit
xb2 vddd vss b2l b2 b2n ambsar_drv_bit
xb3 vddd vss b3l b3 b3n ambsar_drv_bit
xb4 vddd vss b4l b4 b4n ambsar_drv_bit
xb5 vddd vss b5l b5 b5n ambsar_drv_bit
xb6 vddd vss b6l b6 b6n ambsar_drv_bit
xb7 vddd vss b7l b7 b7n ambsar_drv_bit
.ends ambsar_drv
