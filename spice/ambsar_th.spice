.subckt ambsar_th vdda vss iin x vbn vcasn smp smpn trk trkn hld hldn
xcore vdda vss iin x vbn vcasn trk trkn hld hldn g m d1 vcp ambsar_th_core
xgate vdda vss m g smp smpn ambsar_th_gate
xboost vdda vss d1 vcp g vbn vcasn ambsar_th_boost
.ends ambsar_th

* the track loop closes through the gate switch and the booster loop through vcp;
* the loop bench breaks each there
.subckt ambsar_th_gate vdda vss m g smp smpn
* gate switch and dummy. The pmos is 0.5 um long, since at 0.35 um its leakage in hold
* (4.8 nA at fs, 85 c) drooped the hold node by 1.5 lsb; 4 um wide for the track loop's
* margin at ss, -40 c, where it carries the loop at zero input. Its dummy is a little over
* half its width: an exact half left -0.25 lsb of pedestal at ff and fs, 1.98 v
xsgn g smp m vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xsgp g smpn m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xdgn g smpn g vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xdgp g smp g vdda sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0.138095 nrs=0.138095
.ends ambsar_th_gate

.subckt ambsar_th_core vdda vss iin x vbn vcasn trk trkn hld hldn g m d1 vcp

* memory 128/2 um: 0.28 v of v_sg at zero input at fs, 85 c, and 0.89 v at full scale at sf,
* -40 c. The track stack has only the memory's v_sg, so the cascode is wide for a small
* v_dsat (about 50 mv less than 64 um at full scale); its v_sg still leaves the booster's load
* 0.18 v above v_dsat at zero input at fs, 85 c. 0.7 um long for its own gain, since the
* booster has least gain there (150 at fs, 85 c)
xmem d1 g vdda vdda sky130_fd_pr__pfet_01v8_lvt w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58 nrd=0.002266 nrs=0.002266
xcas m vcp d1 vdda sky130_fd_pr__pfet_01v8_lvt w=128 l=0.7 ad=37.12 as=37.12 pd=256.58 ps=256.58 nrd=0.002266 nrs=0.002266

* hold capacitor, 5 pf in four units (a drawn mim unit is at most 30 x 30 um); the memory's
* own gate adds about 2 pf
xch1 g vdda sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xch2 g vdda sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xch3 g vdda sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xch4 g vdda sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* standing bias j, 5 units: settling at zero input against output resistance in hold
* lvt cascodes: their lower v_gs leaves the units 0.15 v above v_dsat under vcasn
xjcj1 m vcasn nj1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdj1 nj1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjcj2 m vcasn nj2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdj2 nj2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjcj3 m vcasn nj3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdj3 nj3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjcj4 m vcasn nj4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdj4 nj4 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjcj5 m vcasn nj5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdj5 nj5 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* drain to the input in track, to x in hold; wide pmos for the drop at full scale
xstn m trk iin vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xstp m trkn iin vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812
xshn m hld x vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xshp m hldn x vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812

* input dump in hold: a replica of the memory at j plus the booster's current,
* so iin stays at its track level; lvt cascodes as in j
xrep r r vdda vdda sky130_fd_pr__pfet_01v8_lvt w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58 nrd=0.002266 nrs=0.002266
xjcr1 r vcasn nr1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdr1 nr1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjcr2 r vcasn nr2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdr2 nr2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjcr3 r vcasn nr3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdr3 nr3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjcr4 r vcasn nr4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdr4 nr4 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjcr5 r vcasn nr5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdr5 nr5 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjcr6 r vcasn nr6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdr6 nr6 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xsdn iin hld r vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xsdp iin hldn r vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812

* local decoupling of vbn against the bias line's noise; the second unit pays back the
* j units' noise, which grows once they are out of their saturation edge
xcb vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends ambsar_th_core

* regulated cascode: a common-gate sense holds the memory's drain one sense v_sg above the
* memory's gate. The memory's v_sd then follows its own v_sg (it sits at its saturation edge
* at zero input at every corner) and the cascode takes the rest, in track as in hold, where
* the gate does not move
.subckt ambsar_th_boost vdda vss d1 vcp g vbn vcasn

* sense device in its own well, gate on the hold node; 2 uA in 48/1 um runs it well below
* the memory's current density at zero input, and its shorter channel has the lower vt.
* 48 um rather than 32 um sets the drain about 20 mv lower, the share of the wider
* cascode's margin that the memory takes
xsen nb g d1 d1 sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.006042 nrs=0.006042
* mirror 1.5 um long: less current noise into the sense branch, pole still clear of the
* booster's unity gain
xmn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmn2 nc nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmc vcp vcasn nc vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* load, 2 uA from one unit; long and cascoded below, since its output conductance sets how
* much the sense current moves with x. Wide enough to stay saturated in the 0.13 v left above
* the cascode's gate at zero input at fs, 85 c
* (its unit's cascode lvt, as in j)
xjcp vpb vcasn np vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xjdp np vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd vpb vpb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.004531 nrs=0.004531
xpl vcp vpb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.004531 nrs=0.004531

* booster compensation; small, since the booster must follow the gate in track, and the
* wide cascode's gate already loads vcp
xcc vcp vdda sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends ambsar_th_boost
