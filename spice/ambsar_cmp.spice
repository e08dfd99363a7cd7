.subckt ambsar_cmp vdda vss x rst rstn cmp
xin vdda vss x y ym yp ambsar_cmp_input
xloop vdda vss x y ym yp rst rstn cmp ambsar_cmp_loop
.ends

* first inverter, its output split by two triode pairs in series: yp sits above y at
* balance by 35-410 mv, ym two thirds of the way up
.subckt ambsar_cmp_input vdda vss x y ym yp
* l = 2 um: up to 8 deg more margin in the bound loops than at 1 um. the width
* carries the current that slews the followers' gates: at 2/5.8 um x settled 111 mv
* from v_m under 51.2 ua at slow, at 6/17.4 um 79 mv. v_m centred in the window of
* x between sf and fs at 1.62 v
xn1 y x vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
xp1 yp x vdda vdda sky130_fd_pr__pfet_01v8_lvt w=17.4 l=2 ad=5.046 as=5.046 pd=35.38 ps=35.38 nrd=0.0167 nrs=0.0167
* a third of the offset above ym, two thirds below
xrna yp vdda ym vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644
xrpa yp vss ym vdda sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644
xrnb ym vdda y vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 nrd=0.1289 nrs=0.1289
xrpb ym vss y vdda sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 nrd=0.1289 nrs=0.1289
.ends

.subckt ambsar_cmp_loop vdda vss x y ym yp rst rstn cmp
* reset switch, long so that an overdrive in reset turns the followers on
xsn x rst y vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsp x rstn y vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* input bound. the nmos follower's gate is on ym, not yp: with the whole offset it
* moved the flip point 0.6 lsb at 85 c, with none x fell 130 mv at fast under
* 51.2 ua. w = 40 um keeps the sourcing loop's gain above 1 at fs, 1.62 v
xfn vdda ym x vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
* own well on x: no body effect. w = 30 um: at 51.2 ua sunk in reset at sf, 1.62 v,
* -40 c its gate is on the floor (y in triode, 0.14 v), so x sits a v_gs above it;
* 20 um held x 106 mv from v_m there, 30 um 91 mv
xfp vss yp x x sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097

* replicas of the followers, about a quarter and an eighth: where a follower conducts,
* its replica loads the first inverter's output, but only above the x pole, since at
* dc its gate-source voltage is set by the net current alone. the nmos replica sinks
* 6 ua from yp at full-scale sourcing: at an eighth rather than a sixth ym sits 6 mv
* higher there (fs, 1.62 v, 85 c) and the sourcing side of the peak is 0.5 mv lower
xdp y yp x x sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414
xdn yp ym x vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18 nrd=0.0604 nrs=0.0604
* lead zero at gm_f/cc, about 70 ff: without it the sinking bound has 42-56 deg at 1-5 ua
xcc yp x sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* gain chain. stage 2 is a quarter of the first inverter at the same length; its pmos
* is a little narrower, since the first inverter's pmos loses the offset's drop, and
* that puts stage 2's threshold on y at balance
xn2 z2 y vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933
xp2 z2 y vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4.05 l=2 ad=1.1745 as=1.1745 pd=8.68 ps=8.68 nrd=0.0716 nrs=0.0716
xn3 z3 z2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xp3 z3 z2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* output driver
xn4 cmp z3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xp4 cmp z3 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933
.ends
