* ambsar_dac: two-stage cascaded current-mirror dac, bit x = k1x*k2x*itr/4 (itr feeds four reference units)
* Written as drawn (layout/ambsar_dac.tcl): every matched unit is an instance, wide devices carry the fingers
* the layout draws (nf, total w), and the vcasn capacitor is the array of MIM units the kit's generator can draw.
* Dummy units of the layout have every terminal on one rail and are dropped by LVS, so they are not listed.
* fg is the follower's gate, a port of its own: the level above ties it to itr, the loop bench breaks it there.

* stage 1 unit: 2 x l=15 in series, strong inversion sets sigma by length
.subckt ambsar_dac_pu vdda g d
xa vdda g m vdda sky130_fd_pr__pfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xb m g d vdda sky130_fd_pr__pfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.ends

* stage 2 units: 2 x l=20 in series, w = 2 um per 200 nA (bits 0 and 1: 4 um, see there); fingers of at most
* 16 um keep the mirror rows low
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
xa d g m vss sky130_fd_pr__nfet_01v8 w=32 l=20 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 nrd=0.01812 nrs=0.009062
xb m g vss vss sky130_fd_pr__nfet_01v8 w=32 l=20 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 nrd=0.01812 nrs=0.009062
.ends

.subckt ambsar_dac_nu64 d g vss
xa d g m vss sky130_fd_pr__nfet_01v8 w=64 l=20 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 nrd=0.009062 nrs=0.006042
xb m g vss vss sky130_fd_pr__nfet_01v8 w=64 l=20 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 nrd=0.009062 nrs=0.006042
.ends

.subckt ambsar_dac vdda vss itr fg vbn vcasn b0 b1 b2 b3 b4 b5 b6 b7 b0n b1n b2n b3n b4n b5n b6n b7n x dump

* pmos cascode bias: standard diode over lvt cascodes leaves the units about vtp - vtp_lvt
xpb vcp vcp vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.02417
xpbd vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

* follower: lifts itr to the gate line g1 and drives the stage-1 gates; lvt for headroom at ss
xf vdda fg g1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0145 nrs=0.009667
xfs1 g1 vsn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0145 nrs=0.009667
xfs2 g1 vsn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0145 nrs=0.009667

* follower sink bias, weak inversion: g1 sits near 0.3 v at ss, below a bias unit's compliance. the sink runs
* at about 14 ua, 80 times its diode, so that the gate line's pole sits above the loop's 260 khz; the diode's
* node is filtered by 3.4 pf, since its noise reached x through the gate line above the loop's bandwidth
xsm vsn vcp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xsn vsn vsn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xcs_1 vsn vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcs_2 vsn vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* loop compensation: 3.4 pf on itr, 260 khz and 60-66 deg with four reference units (dac_loop)
xcc_1 itr vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc_2 itr vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* holds vcasn against the kick of the output cascodes when a bit is steered: twelve 29 x 29 um units,
* 20.4 pF (the generator draws at most 30 x 30 um a unit)
xcv0 vcasn vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcv1 vcasn vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcv2 vcasn vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcv3 vcasn vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcv4 vcasn vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcv5 vcasn vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcv6 vcasn vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcv7 vcasn vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcv8 vcasn vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcv9 vcasn vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcv10 vcasn vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcv11 vcasn vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* stage 1: one array of 91 units on the gate line g1, k1 = 1 2 4 8 8 16 16 32 and four reference units at
* its centre; four units halve the reference's share of the trim word's spread and of the noise at full scale
xrc_1 itr vcp r1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xrc_2 itr vcp r2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xrc_3 itr vcp r3 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xrc_4 itr vcp r4 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xr0_1 vdda g1 r1 ambsar_dac_pu
xr0_2 vdda g1 r2 ambsar_dac_pu
xr0_3 vdda g1 r3 ambsar_dac_pu
xr0_4 vdda g1 r4 ambsar_dac_pu
xp0 vdda g1 s0 ambsar_dac_pu
xp1_1 vdda g1 s1_1 ambsar_dac_pu
xp1_2 vdda g1 s1_2 ambsar_dac_pu
xp2_1 vdda g1 s2_1 ambsar_dac_pu
xp2_2 vdda g1 s2_2 ambsar_dac_pu
xp2_3 vdda g1 s2_3 ambsar_dac_pu
xp2_4 vdda g1 s2_4 ambsar_dac_pu
xp3_1 vdda g1 s3_1 ambsar_dac_pu
xp3_2 vdda g1 s3_2 ambsar_dac_pu
xp3_3 vdda g1 s3_3 ambsar_dac_pu
xp3_4 vdda g1 s3_4 ambsar_dac_pu
xp3_5 vdda g1 s3_5 ambsar_dac_pu
xp3_6 vdda g1 s3_6 ambsar_dac_pu
xp3_7 vdda g1 s3_7 ambsar_dac_pu
xp3_8 vdda g1 s3_8 ambsar_dac_pu
xp4_1 vdda g1 s4_1 ambsar_dac_pu
xp4_2 vdda g1 s4_2 ambsar_dac_pu
xp4_3 vdda g1 s4_3 ambsar_dac_pu
xp4_4 vdda g1 s4_4 ambsar_dac_pu
xp4_5 vdda g1 s4_5 ambsar_dac_pu
xp4_6 vdda g1 s4_6 ambsar_dac_pu
xp4_7 vdda g1 s4_7 ambsar_dac_pu
xp4_8 vdda g1 s4_8 ambsar_dac_pu
xp5_1 vdda g1 s5_1 ambsar_dac_pu
xp5_2 vdda g1 s5_2 ambsar_dac_pu
xp5_3 vdda g1 s5_3 ambsar_dac_pu
xp5_4 vdda g1 s5_4 ambsar_dac_pu
xp5_5 vdda g1 s5_5 ambsar_dac_pu
xp5_6 vdda g1 s5_6 ambsar_dac_pu
xp5_7 vdda g1 s5_7 ambsar_dac_pu
xp5_8 vdda g1 s5_8 ambsar_dac_pu
xp5_9 vdda g1 s5_9 ambsar_dac_pu
xp5_10 vdda g1 s5_10 ambsar_dac_pu
xp5_11 vdda g1 s5_11 ambsar_dac_pu
xp5_12 vdda g1 s5_12 ambsar_dac_pu
xp5_13 vdda g1 s5_13 ambsar_dac_pu
xp5_14 vdda g1 s5_14 ambsar_dac_pu
xp5_15 vdda g1 s5_15 ambsar_dac_pu
xp5_16 vdda g1 s5_16 ambsar_dac_pu
xp6_1 vdda g1 s6_1 ambsar_dac_pu
xp6_2 vdda g1 s6_2 ambsar_dac_pu
xp6_3 vdda g1 s6_3 ambsar_dac_pu
xp6_4 vdda g1 s6_4 ambsar_dac_pu
xp6_5 vdda g1 s6_5 ambsar_dac_pu
xp6_6 vdda g1 s6_6 ambsar_dac_pu
xp6_7 vdda g1 s6_7 ambsar_dac_pu
xp6_8 vdda g1 s6_8 ambsar_dac_pu
xp6_9 vdda g1 s6_9 ambsar_dac_pu
xp6_10 vdda g1 s6_10 ambsar_dac_pu
xp6_11 vdda g1 s6_11 ambsar_dac_pu
xp6_12 vdda g1 s6_12 ambsar_dac_pu
xp6_13 vdda g1 s6_13 ambsar_dac_pu
xp6_14 vdda g1 s6_14 ambsar_dac_pu
xp6_15 vdda g1 s6_15 ambsar_dac_pu
xp6_16 vdda g1 s6_16 ambsar_dac_pu
xp7_1 vdda g1 s7_1 ambsar_dac_pu
xp7_2 vdda g1 s7_2 ambsar_dac_pu
xp7_3 vdda g1 s7_3 ambsar_dac_pu
xp7_4 vdda g1 s7_4 ambsar_dac_pu
xp7_5 vdda g1 s7_5 ambsar_dac_pu
xp7_6 vdda g1 s7_6 ambsar_dac_pu
xp7_7 vdda g1 s7_7 ambsar_dac_pu
xp7_8 vdda g1 s7_8 ambsar_dac_pu
xp7_9 vdda g1 s7_9 ambsar_dac_pu
xp7_10 vdda g1 s7_10 ambsar_dac_pu
xp7_11 vdda g1 s7_11 ambsar_dac_pu
xp7_12 vdda g1 s7_12 ambsar_dac_pu
xp7_13 vdda g1 s7_13 ambsar_dac_pu
xp7_14 vdda g1 s7_14 ambsar_dac_pu
xp7_15 vdda g1 s7_15 ambsar_dac_pu
xp7_16 vdda g1 s7_16 ambsar_dac_pu
xp7_17 vdda g1 s7_17 ambsar_dac_pu
xp7_18 vdda g1 s7_18 ambsar_dac_pu
xp7_19 vdda g1 s7_19 ambsar_dac_pu
xp7_20 vdda g1 s7_20 ambsar_dac_pu
xp7_21 vdda g1 s7_21 ambsar_dac_pu
xp7_22 vdda g1 s7_22 ambsar_dac_pu
xp7_23 vdda g1 s7_23 ambsar_dac_pu
xp7_24 vdda g1 s7_24 ambsar_dac_pu
xp7_25 vdda g1 s7_25 ambsar_dac_pu
xp7_26 vdda g1 s7_26 ambsar_dac_pu
xp7_27 vdda g1 s7_27 ambsar_dac_pu
xp7_28 vdda g1 s7_28 ambsar_dac_pu
xp7_29 vdda g1 s7_29 ambsar_dac_pu
xp7_30 vdda g1 s7_30 ambsar_dac_pu
xp7_31 vdda g1 s7_31 ambsar_dac_pu
xp7_32 vdda g1 s7_32 ambsar_dac_pu

* stage-1 cascodes, lvt, one a unit at the reference cascode's size: the lvt pmos threshold moves with width
* (0.557 v at 2 um, 0.571 v at 4 um, 0.600 v at 8 um and more, sf, 85 c), and wider bit cascodes left their
* units up to 25 mv less drain voltage than the reference unit. each cascode sits in its unit's site of the
* array, on a source node of its own, as the reference units' do
xpc0 n0 vcp s0 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc1_1 n1 vcp s1_1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc1_2 n1 vcp s1_2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc2_1 n2 vcp s2_1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc2_2 n2 vcp s2_2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc2_3 n2 vcp s2_3 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc2_4 n2 vcp s2_4 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc3_1 n3 vcp s3_1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc3_2 n3 vcp s3_2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc3_3 n3 vcp s3_3 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc3_4 n3 vcp s3_4 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc3_5 n3 vcp s3_5 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc3_6 n3 vcp s3_6 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc3_7 n3 vcp s3_7 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc3_8 n3 vcp s3_8 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc4_1 n4 vcp s4_1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc4_2 n4 vcp s4_2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc4_3 n4 vcp s4_3 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc4_4 n4 vcp s4_4 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc4_5 n4 vcp s4_5 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc4_6 n4 vcp s4_6 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc4_7 n4 vcp s4_7 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc4_8 n4 vcp s4_8 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc5_1 n5 vcp s5_1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc5_2 n5 vcp s5_2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc5_3 n5 vcp s5_3 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc5_4 n5 vcp s5_4 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc5_5 n5 vcp s5_5 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc5_6 n5 vcp s5_6 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc5_7 n5 vcp s5_7 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc5_8 n5 vcp s5_8 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc5_9 n5 vcp s5_9 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc5_10 n5 vcp s5_10 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc5_11 n5 vcp s5_11 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc5_12 n5 vcp s5_12 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc5_13 n5 vcp s5_13 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc5_14 n5 vcp s5_14 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc5_15 n5 vcp s5_15 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc5_16 n5 vcp s5_16 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc6_1 n6 vcp s6_1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc6_2 n6 vcp s6_2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc6_3 n6 vcp s6_3 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc6_4 n6 vcp s6_4 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc6_5 n6 vcp s6_5 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc6_6 n6 vcp s6_6 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc6_7 n6 vcp s6_7 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc6_8 n6 vcp s6_8 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc6_9 n6 vcp s6_9 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc6_10 n6 vcp s6_10 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc6_11 n6 vcp s6_11 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc6_12 n6 vcp s6_12 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc6_13 n6 vcp s6_13 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc6_14 n6 vcp s6_14 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc6_15 n6 vcp s6_15 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc6_16 n6 vcp s6_16 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_1 n7 vcp s7_1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_2 n7 vcp s7_2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_3 n7 vcp s7_3 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_4 n7 vcp s7_4 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_5 n7 vcp s7_5 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_6 n7 vcp s7_6 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_7 n7 vcp s7_7 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_8 n7 vcp s7_8 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_9 n7 vcp s7_9 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_10 n7 vcp s7_10 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_11 n7 vcp s7_11 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_12 n7 vcp s7_12 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_13 n7 vcp s7_13 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_14 n7 vcp s7_14 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_15 n7 vcp s7_15 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_16 n7 vcp s7_16 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_17 n7 vcp s7_17 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_18 n7 vcp s7_18 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_19 n7 vcp s7_19 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_20 n7 vcp s7_20 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_21 n7 vcp s7_21 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_22 n7 vcp s7_22 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_23 n7 vcp s7_23 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_24 n7 vcp s7_24 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_25 n7 vcp s7_25 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_26 n7 vcp s7_26 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_27 n7 vcp s7_27 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_28 n7 vcp s7_28 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_29 n7 vcp s7_29 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_30 n7 vcp s7_30 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_31 n7 vcp s7_31 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpc7_32 n7 vcp s7_32 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* stage 2, one mirror a bit: the diode as two units at the outputs' current density, k2 output units, one cascode
* each, steering pair. two diode units let the drawing centre the diode's drain halves and its source halves on
* the outputs' (layout/ambsar_dac.tcl, stage-2 mirrors); a k2 = 1 output is two units of half its width too.
* cascodes at 1 um per 200 nA; switches lvt, wide enough to stay in triode at x = 0.55 v

* bit 0, k1 = 1, k2 = 1; units of 4 um, two in parallel at 200 nA: at 2 um the narrow-width vth of its unit and
* of its 1 um cascode left the output unit 97.7 mv above v_dssat at ff, 1.98 v, -40 c; with 4 um no stage-2 unit
* kept less than 104 mv there
xd0_1 d0 n0 vss ambsar_dac_nu4
xd0_2 d0 n0 vss ambsar_dac_nu4
xo0_1 o0 n0 vss ambsar_dac_nu4
xo0_2 o0 n0 vss ambsar_dac_nu4
xdc0 n0 vcasn d0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xoc0 c0 vcasn o0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xsx0 x b0 c0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsd0 dump b0n c0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* bit 1, k1 = 2, k2 = 1; units of 4 um, two in parallel at 400 nA, as bit 0's
xd1_1 d1 n1 vss ambsar_dac_nu4
xd1_2 d1 n1 vss ambsar_dac_nu4
xo1_1 o1 n1 vss ambsar_dac_nu4
xo1_2 o1 n1 vss ambsar_dac_nu4
xdc1 n1 vcasn d1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xoc1 c1 vcasn o1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xsx1 x b1 c1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsd1 dump b1n c1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* bit 2, k1 = 4, k2 = 1
xd2_1 d2 n2 vss ambsar_dac_nu4
xd2_2 d2 n2 vss ambsar_dac_nu4
xo2_1 o2 n2 vss ambsar_dac_nu4
xo2_2 o2 n2 vss ambsar_dac_nu4
xdc2 n2 vcasn d2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xoc2 c2 vcasn o2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xsx2 x b2 c2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsd2 dump b2n c2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* bit 3, k1 = 8, k2 = 1
xd3_1 d3 n3 vss ambsar_dac_nu8
xd3_2 d3 n3 vss ambsar_dac_nu8
xo3_1 o3 n3 vss ambsar_dac_nu8
xo3_2 o3 n3 vss ambsar_dac_nu8
xdc3 n3 vcasn d3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
xoc3 c3 vcasn o3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
xsx3 x b3 c3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsd3 dump b3n c3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* bit 4, k1 = 8, k2 = 2; outputs of four 8 um units, the diode's width: with 16 um outputs the kit's threshold,
* which moves with a finger's width, put 0.11 lsb on bit 4's ratio (dac_bits, tt, extracted)
xd4_1 d4 n4 vss ambsar_dac_nu8
xd4_2 d4 n4 vss ambsar_dac_nu8
xo4_1 o4 n4 vss ambsar_dac_nu8
xo4_2 o4 n4 vss ambsar_dac_nu8
xo4_3 o4 n4 vss ambsar_dac_nu8
xo4_4 o4 n4 vss ambsar_dac_nu8
xdc4 n4 vcasn d4 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
xoc4 c4 vcasn o4 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812
* switches 0.84 um, as bit 5's: at 0.42 um they dropped 15 mv at 3.2 ua and left the output cascode 97.5 mv
* above v_dssat at ss, 1.98 v, 85 c; with 0.84 um every output cascode keeps 100 mv there
xsx4 x b4 c4 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xsd4 dump b4n c4 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452

* bit 5, k1 = 16, k2 = 2
xd5_1 d5 n5 vss ambsar_dac_nu16
xd5_2 d5 n5 vss ambsar_dac_nu16
xo5_1 o5 n5 vss ambsar_dac_nu32
xo5_2 o5 n5 vss ambsar_dac_nu32
xdc5 n5 vcasn d5 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812
xoc5 c5 vcasn o5 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 nrd=0.01812 nrs=0.009062
xsx5 x b5 c5 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xsd5 dump b5n c5 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452

* bit 6, k1 = 16, k2 = 4
xd6_1 d6 n6 vss ambsar_dac_nu16
xd6_2 d6 n6 vss ambsar_dac_nu16
xo6_1 o6 n6 vss ambsar_dac_nu32
xo6_2 o6 n6 vss ambsar_dac_nu32
xo6_3 o6 n6 vss ambsar_dac_nu32
xo6_4 o6 n6 vss ambsar_dac_nu32
xdc6 n6 vcasn d6 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812
xoc6 c6 vcasn o6 vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 nrd=0.009062 nrs=0.006042
xsx6 x b6 c6 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726
xsd6 dump b6n c6 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726

* bit 7, k1 = 32, k2 = 4
xd7_1 d7 n7 vss ambsar_dac_nu32
xd7_2 d7 n7 vss ambsar_dac_nu32
xo7_1 o7 n7 vss ambsar_dac_nu64
xo7_2 o7 n7 vss ambsar_dac_nu64
xo7_3 o7 n7 vss ambsar_dac_nu64
xo7_4 o7 n7 vss ambsar_dac_nu64
xdc7 n7 vcasn d7 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 nrd=0.01812 nrs=0.009062
xoc7 c7 vcasn o7 vss sky130_fd_pr__nfet_01v8 w=128 l=1 nf=8 ad=18.56 as=23.2 pd=130.3 ps=162.9 nrd=0.004531 nrs=0.003625
xsx7 x b7 c7 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.08631 nrs=0.08631
xsd7 dump b7n c7 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.08631 nrs=0.08631

* dump held a body-effect vgs below vdda, near the top of the x window
xdf vdda vdda dump vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.029 nrs=0.0145

.ends ambsar_dac
