.subckt ambsar_cmp vdda vss x rst rstn cmp
xin vdda vss x y yp ambsar_cmp_input
xloop vdda vss x y yp rst rstn cmp ambsar_cmp_loop
.ends

* first inverter, its output split in two by a triode pair: the followers' gates sit
* on yp, above x at balance, so the lvt pmos follower leaks only nanoamperes at 85 c
.subckt ambsar_cmp_input vdda vss x y yp
* v_m centred in the window of x
xn1 y x vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xp1 yp x vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* follower gate offset, 30-330 mv
xrn yp vdda y vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xrp yp vss y vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends

.subckt ambsar_cmp_loop vdda vss x y yp rst rstn cmp
* reset switch, long so that an overdrive in reset turns the followers on
xsn x rst y vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsp x rstn y vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* input bound: 51.2 ua at slow within the gate swing of yp
xfn vdda yp x vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414
* own well on x: no body effect
xfp vss yp x x sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207

* replicas of the followers, a quarter and an eighth: where a follower conducts, its
* replica loads the first inverter's output, but only above the x pole, since at dc
* its gate-source voltage is set by the net current alone
xdp y yp x x sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.0829 nrs=0.0829
xdn yp yp x vss sky130_fd_pr__nfet_01v8_lvt w=0.88 l=0.35 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 nrd=0.3295 nrs=0.3295
* lead zero at gm_f/cc, about 70 ff
xcc yp x sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* gain chain, stage 2 ratioed as the first inverter
xn2 z2 y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xp2 z2 y vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xn3 z3 z2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xp3 z3 z2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* output driver
xn4 cmp z3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xp4 cmp z3 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933
.ends
