.subckt ambsar_th vdda vss iin x vbn vcasn smp smpn trk trkn hld hldn
xcore vdda vss iin x vbn vcasn trk trkn hld hldn g m d1 vcp ambsar_th_core
xgate vdda vss m g smp smpn ambsar_th_gate
xboost vdda vss d1 vcp vbn vcasn ambsar_th_boost
.ends ambsar_th

* the track loop closes through the gate switch and the booster loop through vcp;
* the loop bench breaks each there
.subckt ambsar_th_gate vdda vss m g smp smpn
* gate switch and half-size dummy
xsgn g smp m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xsgp g smpn m vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdgn g smpn g vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xdgp g smp g vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends ambsar_th_gate

.subckt ambsar_th_core vdda vss iin x vbn vcasn trk trkn hld hldn g m d1 vcp

* memory wide for headroom at full scale; cascode short, its gain comes from the booster
xmem d1 g vdda vdda sky130_fd_pr__pfet_01v8_lvt w=256 l=2 ad=74.24 as=74.24 pd=512.6 ps=512.6 nrd=0.001133 nrs=0.001133
xcas m vcp d1 vdda sky130_fd_pr__pfet_01v8_lvt w=128 l=0.5 ad=37.12 as=37.12 pd=256.6 ps=256.6 nrd=0.002266 nrs=0.002266

* hold capacitor, about 4 pF; the memory's own gate adds about 3 pF
xch g vdda sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* standing bias j, 5 units: settling at zero input against output resistance in hold
xjcj1 m vcasn nj1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdj1 nj1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjcj2 m vcasn nj2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdj2 nj2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjcj3 m vcasn nj3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdj3 nj3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjcj4 m vcasn nj4 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdj4 nj4 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjcj5 m vcasn nj5 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdj5 nj5 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* drain to the input in track, to x in hold; wide pmos for the drop at full scale
xstn m trk iin vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xstp m trkn iin vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812
xshn m hld x vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xshp m hldn x vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812

* input dump in hold: a replica of the memory at j plus the booster's current,
* so iin stays at its track level
xrep r r vdda vdda sky130_fd_pr__pfet_01v8_lvt w=256 l=2 ad=74.24 as=74.24 pd=512.6 ps=512.6 nrd=0.001133 nrs=0.001133
xjcr1 r vcasn nr1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdr1 nr1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjcr2 r vcasn nr2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdr2 nr2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjcr3 r vcasn nr3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdr3 nr3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjcr4 r vcasn nr4 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdr4 nr4 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjcr5 r vcasn nr5 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdr5 nr5 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjcr6 r vcasn nr6 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdr6 nr6 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xsdn iin hld r vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xsdp iin hldn r vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812

* local decoupling of vbn against the bias line's noise
xcb vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends ambsar_th_core

* regulated cascode: a common-gate sense of d1 and an inverting mirror hold the
* memory's drain at vdda - 0.26 V in both phases
.subckt ambsar_th_boost vdda vss d1 vcp vbn vcasn

* target: narrow diode against the wide sense device, 2 uA each
xref vr vr vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xjcr vr vcasn nr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdr nr vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* sense device in its own well
xsen nb vr d1 d1 sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
xmn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmn2 nc nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* short mirror keeps its pole far above the booster's unity gain
xmc vcp vcasn nc vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* load, 2 uA from one unit; long and cascoded below, since its output conductance
* sets how much the sense current moves with x
xjcp vpb vcasn np vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdp np vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd vpb vpb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
xpl vcp vpb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625

* booster compensation
xcc vcp vdda sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends ambsar_th_boost
