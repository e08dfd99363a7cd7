* ambsar_dac: two-stage cascaded current-mirror dac, bit x = k1x*k2x*itr

* stage 1 unit: 2 x l=15 in series, strong inversion sets sigma by length
.subckt ambsar_dac_pu vdda g d
xa vdda g m vdda sky130_fd_pr__pfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xb m g d vdda sky130_fd_pr__pfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.ends

.subckt ambsar_dac_pu2 vdda g d
x1 vdda g d ambsar_dac_pu
x2 vdda g d ambsar_dac_pu
.ends

.subckt ambsar_dac_pu4 vdda g d
x1 vdda g d ambsar_dac_pu2
x2 vdda g d ambsar_dac_pu2
.ends

.subckt ambsar_dac_pu8 vdda g d
x1 vdda g d ambsar_dac_pu4
x2 vdda g d ambsar_dac_pu4
.ends

.subckt ambsar_dac_pu16 vdda g d
x1 vdda g d ambsar_dac_pu8
x2 vdda g d ambsar_dac_pu8
.ends

.subckt ambsar_dac_pu32 vdda g d
x1 vdda g d ambsar_dac_pu16
x2 vdda g d ambsar_dac_pu16
.ends

* stage 2 units: 2 x l=20 in series, w = 2 um per 200 nA
.subckt ambsar_dac_nu2 d g vss
xa d g m vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xb m g vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends

.subckt ambsar_dac_nu4 d g vss
xa d g m vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xb m g vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.ends

.subckt ambsar_dac_nu8 d g vss
xa d g m vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
xb m g vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
.ends

.subckt ambsar_dac_nu16 d g vss
xa d g m vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812
xb m g vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812
.ends

.subckt ambsar_dac_nu32 d g vss
xa d g m vss sky130_fd_pr__nfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009062 nrs=0.009062
xb m g vss vss sky130_fd_pr__nfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009062 nrs=0.009062
.ends

.subckt ambsar_dac_nu64 d g vss
xa d g m vss sky130_fd_pr__nfet_01v8 w=64 l=20 ad=18.56 as=18.56 pd=128.6 ps=128.6 nrd=0.004531 nrs=0.004531
xb m g vss vss sky130_fd_pr__nfet_01v8 w=64 l=20 ad=18.56 as=18.56 pd=128.6 ps=128.6 nrd=0.004531 nrs=0.004531
.ends

.subckt ambsar_dac_follower vdda vss fg g1 vsn
xf vdda fg g1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
xfs1 g1 vsn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
xfs2 g1 vsn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
.ends

.subckt ambsar_dac_core vdda vss itr vbn vcasn b0 b1 b2 b3 b4 b5 b6 b7 b0n b1n b2n b3n b4n b5n b6n b7n x dump g1 vsn

* pmos cascode bias: standard diode over lvt cascodes leaves the units about vtp - vtp_lvt
xpb vcp vcp vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812
xpbd vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

* stage 1 reference, its gate line driven by the follower
xr0 vdda g1 r0 ambsar_dac_pu
xrc itr vcp r0 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* follower sink bias, weak inversion: g1 sits near 0.3 v at ss, below a bias unit's compliance
xsm vsn vcp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xsn vsn vsn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
* loop compensation
xcc itr vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* holds vcasn against the kick of the output cascodes when a bit is steered
xcv vcasn vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* stage 1 branches, k1 = 1 2 4 8 8 16 16 32
xp0 vdda g1 s0 ambsar_dac_pu
xp1 vdda g1 s1 ambsar_dac_pu2
xp2 vdda g1 s2 ambsar_dac_pu4
xp3 vdda g1 s3 ambsar_dac_pu8
xp4 vdda g1 s4 ambsar_dac_pu8
xp5 vdda g1 s5 ambsar_dac_pu16
xp6 vdda g1 s6 ambsar_dac_pu16
xp7 vdda g1 s7 ambsar_dac_pu32
xpc0 n0 vcp s0 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc1 n1 vcp s1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xpc2 n2 vcp s2 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
xpc3 n3 vcp s3 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812
xpc4 n4 vcp s4 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812
xpc5 n5 vcp s5 vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009062 nrs=0.009062
xpc6 n6 vcp s6 vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009062 nrs=0.009062
xpc7 n7 vcp s7 vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.6 ps=128.6 nrd=0.004531 nrs=0.004531

* stage 2, one mirror a bit: cascoded diode, k2 output units, one cascode, steering pair
* cascodes at 1 um per 200 nA; switches lvt, wide enough to stay in triode at x = 0.55 v

* bit 0, k1 = 1, k2 = 1
xd0 d0 n0 vss ambsar_dac_nu2
xdc0 n0 vcasn d0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xo0 o0 n0 vss ambsar_dac_nu2
xoc0 c0 vcasn o0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xsx0 x b0 c0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsd0 dump b0n c0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* bit 1, k1 = 2, k2 = 1
xd1 d1 n1 vss ambsar_dac_nu4
xdc1 n1 vcasn d1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xo1 o1 n1 vss ambsar_dac_nu4
xoc1 c1 vcasn o1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xsx1 x b1 c1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsd1 dump b1n c1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* bit 2, k1 = 4, k2 = 1
xd2 d2 n2 vss ambsar_dac_nu8
xdc2 n2 vcasn d2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xo2 o2 n2 vss ambsar_dac_nu8
xoc2 c2 vcasn o2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xsx2 x b2 c2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsd2 dump b2n c2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* bit 3, k1 = 8, k2 = 1
xd3 d3 n3 vss ambsar_dac_nu16
xdc3 n3 vcasn d3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
xo3 o3 n3 vss ambsar_dac_nu16
xoc3 c3 vcasn o3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
xsx3 x b3 c3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsd3 dump b3n c3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* bit 4, k1 = 8, k2 = 2
xd4 d4 n4 vss ambsar_dac_nu16
xdc4 n4 vcasn d4 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
xo4a o4 n4 vss ambsar_dac_nu16
xo4b o4 n4 vss ambsar_dac_nu16
xoc4 c4 vcasn o4 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812
xsx4 x b4 c4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsd4 dump b4n c4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* bit 5, k1 = 16, k2 = 2
xd5 d5 n5 vss ambsar_dac_nu32
xdc5 n5 vcasn d5 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812
xo5a o5 n5 vss ambsar_dac_nu32
xo5b o5 n5 vss ambsar_dac_nu32
xoc5 c5 vcasn o5 vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009062 nrs=0.009062
xsx5 x b5 c5 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xsd5 dump b5n c5 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452

* bit 6, k1 = 16, k2 = 4
xd6 d6 n6 vss ambsar_dac_nu32
xdc6 n6 vcasn d6 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812
xo6a o6 n6 vss ambsar_dac_nu32
xo6b o6 n6 vss ambsar_dac_nu32
xo6c o6 n6 vss ambsar_dac_nu32
xo6d o6 n6 vss ambsar_dac_nu32
xoc6 c6 vcasn o6 vss sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.6 ps=128.6 nrd=0.004531 nrs=0.004531
xsx6 x b6 c6 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726
xsd6 dump b6n c6 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726

* bit 7, k1 = 32, k2 = 4
xd7 d7 n7 vss ambsar_dac_nu64
xdc7 n7 vcasn d7 vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009062 nrs=0.009062
xo7a o7 n7 vss ambsar_dac_nu64
xo7b o7 n7 vss ambsar_dac_nu64
xo7c o7 n7 vss ambsar_dac_nu64
xo7d o7 n7 vss ambsar_dac_nu64
xoc7 c7 vcasn o7 vss sky130_fd_pr__nfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=256.6 ps=256.6 nrd=0.002266 nrs=0.002266
xsx7 x b7 c7 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.08631 nrs=0.08631
xsd7 dump b7n c7 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.08631 nrs=0.08631

* dump held a body-effect vgs below vdda, near the top of the x window
xdf vdda vdda dump vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145

.ends

* the follower is a cell of its own so that the loop bench can break the loop at its gate
.subckt ambsar_dac vdda vss itr vbn vcasn b0 b1 b2 b3 b4 b5 b6 b7 b0n b1n b2n b3n b4n b5n b6n b7n x dump
xcore vdda vss itr vbn vcasn b0 b1 b2 b3 b4 b5 b6 b7 b0n b1n b2n b3n b4n b5n b6n b7n x dump g1 vsn ambsar_dac_core
xfol vdda vss itr g1 vsn ambsar_dac_follower
.ends
