dac settle: current into x after code steps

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

* codes 0, 128, 64, 192, 255, 0, 255 from 100 ns every 250 ns; make-before-break: the rising control
* leads, the falling one follows 1.5 ns later
vt0 bt0 0 pwl(0n 0 850n 0 851n {vdd} 1101.5n {vdd} 1102.5n 0 1350n 0 1351n {vdd})
rt0 bt0 b0 200
vt1 bt1 0 pwl(0n 0 850n 0 851n {vdd} 1101.5n {vdd} 1102.5n 0 1350n 0 1351n {vdd})
rt1 bt1 b1 200
vt2 bt2 0 pwl(0n 0 850n 0 851n {vdd} 1101.5n {vdd} 1102.5n 0 1350n 0 1351n {vdd})
rt2 bt2 b2 200
vt3 bt3 0 pwl(0n 0 850n 0 851n {vdd} 1101.5n {vdd} 1102.5n 0 1350n 0 1351n {vdd})
rt3 bt3 b3 200
vt4 bt4 0 pwl(0n 0 850n 0 851n {vdd} 1101.5n {vdd} 1102.5n 0 1350n 0 1351n {vdd})
rt4 bt4 b4 200
vt5 bt5 0 pwl(0n 0 850n 0 851n {vdd} 1101.5n {vdd} 1102.5n 0 1350n 0 1351n {vdd})
rt5 bt5 b5 200
vt6 bt6 0 pwl(0n 0 350n 0 351n {vdd} 1101.5n {vdd} 1102.5n 0 1350n 0 1351n {vdd})
rt6 bt6 b6 200
vt7 bt7 0 pwl(0n 0 100n 0 101n {vdd} 351.5n {vdd} 352.5n 0 600n 0 601n {vdd} 1101.5n {vdd} 1102.5n 0 1350n 0 1351n {vdd})
rt7 bt7 b7 200
vd0 bd0 0 pwl(0n {vdd} 851.5n {vdd} 852.5n 0 1100n 0 1101n {vdd} 1351.5n {vdd} 1352.5n 0)
rd0 bd0 b0n 200
vd1 bd1 0 pwl(0n {vdd} 851.5n {vdd} 852.5n 0 1100n 0 1101n {vdd} 1351.5n {vdd} 1352.5n 0)
rd1 bd1 b1n 200
vd2 bd2 0 pwl(0n {vdd} 851.5n {vdd} 852.5n 0 1100n 0 1101n {vdd} 1351.5n {vdd} 1352.5n 0)
rd2 bd2 b2n 200
vd3 bd3 0 pwl(0n {vdd} 851.5n {vdd} 852.5n 0 1100n 0 1101n {vdd} 1351.5n {vdd} 1352.5n 0)
rd3 bd3 b3n 200
vd4 bd4 0 pwl(0n {vdd} 851.5n {vdd} 852.5n 0 1100n 0 1101n {vdd} 1351.5n {vdd} 1352.5n 0)
rd4 bd4 b4n 200
vd5 bd5 0 pwl(0n {vdd} 851.5n {vdd} 852.5n 0 1100n 0 1101n {vdd} 1351.5n {vdd} 1352.5n 0)
rd5 bd5 b5n 200
vd6 bd6 0 pwl(0n {vdd} 351.5n {vdd} 352.5n 0 1100n 0 1101n {vdd} 1351.5n {vdd} 1352.5n 0)
rd6 bd6 b6n 200
vd7 bd7 0 pwl(0n {vdd} 101.5n {vdd} 102.5n 0 350n 0 351n {vdd} 601.5n {vdd} 602.5n 0 1100n 0 1101n {vdd} 1351.5n {vdd} 1352.5n 0)
rd7 bd7 b7n 200

* summing node held at 0.8 v through 100 ohm
vx xs 0 0.8
rx xs x 100

xdut vdda 0 itr itr vbn vcasn b0 b1 b2 b3 b4 b5 b6 b7 b0n b1n b2n b3n b4n b5n b6n b7n x dump ambsar_dac

.control
set num_threads=1
save i(vx) i(vdda) v(dump)
* the trim step's settling is trim_settle's, with the unit mirror
tran 0.2n 1.6u
let idac = -i(vx)

* settling to 0.1 lsb (20 nA) after each code step, final value from the step's last 20 ns
let tstep = vector(6)
let tstep[0] = 100n
let tstep[1] = 350n
let tstep[2] = 600n
let tstep[3] = 850n
let tstep[4] = 1100n
let tstep[5] = 1350n
let tset = vector(6)
let k = 0
while k < 6
  let t0 = tstep[k]
  let t1 = t0 + 230n
  let t2 = t0 + 250n
  meas tran ifin avg idac from=$&t1 to=$&t2
  let err = abs(idac - ifin) - 20n
  meas tran tlast when err=0 cross=last from=$&t0 to=$&t2
  let tset[k] = tlast - t0
  let k = k + 1
end
let s0 = 1e9*tset[0]
let s1 = 1e9*tset[1]
let s2 = 1e9*tset[2]
let s3 = 1e9*tset[3]
let s4 = 1e9*tset[4]
let s5 = 1e9*tset[5]
echo "settle 0->128 $&s0 ns, 128->64 $&s1 ns, 64->192 $&s2 ns, 192->255 $&s3 ns, 255->0 $&s4 ns, 0->255 $&s5 ns"
let sw = vecmax(tset)*1e9
echo "settle_ns = $&sw"

* supply, all bits dumped and all bits to x
meas tran idd0 avg i(vdda) from=1300n to=1350n
meas tran idd255 avg i(vdda) from=1550n to=1600n
let idd_code0_ua = -1e6*idd0
let idd_code255_ua = -1e6*idd255
echo "idd_code0_ua = $&idd_code0_ua"
echo "idd_code255_ua = $&idd_code255_ua"
.endc
.end
