ambsar_th track settling after a full-scale step, both directions

.param lsb=200n

vdda vdda 0 {vdd}
vss vss 0 0

* bias stand-in
ibias vdda vbn 2u
xbc vbn vcasn nbm vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xbd nbm vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
icas vdda vcasn 2u
xbk vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

* up at 1 us, one lsb down at 2 us (gate volts per lsb), down at 2.6 us, one lsb up at 3.6 us
iin iin vss pwl(0 0 1u 0 {1u+5n} 51.2u 2u 51.2u {2u+5n} {51.2u-lsb}
+ 2.6u {51.2u-lsb} {2.6u+5n} 0 3.6u 0 {3.6u+5n} {lsb})
rsrc iin vss 20meg
csrc iin vss 0.5p

vx xs vss 0.8
rx xs x 2k
cx x vss 0.3p

* held in track
vsmp smp vss {vdd}
vsmpn smpn vss 0
vtrk trk vss {vdd}
vtrkn trkn vss 0
vhld hld vss 0
vhldn hldn vss {vdd}

xth vdda vss iin x vbn vcasn smp smpn trk trkn hld hldn ambsar_th

.control
set num_threads=1
save v(xth.g) v(iin)
tran 0.5n 4.2u
meas tran gup find v(xth.g) at=1.99u
meas tran gup1 find v(xth.g) at=2.59u
meas tran gdn find v(xth.g) at=3.59u
meas tran gdn1 find v(xth.g) at=4.19u
let tolup = 0.1*abs(gup1 - gup)
let toldn = 0.1*abs(gdn1 - gdn)
let errup = abs(v(xth.g) - gup)/tolup
let errdn = abs(v(xth.g) - gdn)/toldn
meas tran tup when errup=1 cross=last from=1u to=1.99u
meas tran tdn when errdn=1 cross=last from=2.6u to=3.59u
let settle_up = (tup - 1u)*1e9
let settle_dn = (tdn - 2.6u)*1e9
let worst = max(settle_up, settle_dn)
let mvlsb_up = 1e3*abs(gup1 - gup)
let mvlsb_dn = 1e3*abs(gdn1 - gdn)
echo "gate_mv_per_lsb_fs = $&mvlsb_up"
echo "gate_mv_per_lsb_zero = $&mvlsb_dn"
echo "settle_up_ns = $&settle_up"
echo "settle_down_ns = $&settle_dn"
echo "settle_ns = $&worst"
meas tran viin_fs find v(iin) at=1.99u
meas tran viin_zero find v(iin) at=3.59u
echo "iin_track_fs_v = $&viin_fs"
echo "iin_track_zero_v = $&viin_zero"
.endc

.end
