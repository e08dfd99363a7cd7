dac bits: bit currents, superposition, ratio error, headroom, supply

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

* bit controls, all parked to dump
vt0 b0 0 0
vt1 b1 0 0
vt2 b2 0 0
vt3 b3 0 0
vt4 b4 0 0
vt5 b5 0 0
vt6 b6 0 0
vt7 b7 0 0
vd0 b0n 0 {vdd}
vd1 b1n 0 {vdd}
vd2 b2n 0 {vdd}
vd3 b3n 0 {vdd}
vd4 b4n 0 {vdd}
vd5 b5n 0 {vdd}
vd6 b6n 0 {vdd}
vd7 b7n 0 {vdd}

* summing node held by the bench
vx x 0 0.8

xdut vdda 0 itr itr vbn vcasn b0 b1 b2 b3 b4 b5 b6 b7 b0n b1n b2n b3n b4n b5n b6n b7n x dump ambsar_dac

.control
set num_threads=1
let vd = 0
op
let const.vd = v(vdda)
setplot const

* levels: 0, each bit alone, 127, 128, 255
let codes = vector(12)
let codes[0] = 0
let j = 0
while j < 8
  let codes[j+1] = 2^j
  let j = j + 1
end
let codes[9] = 127
let codes[10] = 128
let codes[11] = 255

* x at 0.8 v, 0.55 v and vdda - 0.6 v
let xlev = vector(3)
let xlev[0] = 0.8
let xlev[1] = 0.55
let xlev[2] = vd - 0.6
let lev = vector(36)
let vo7 = vector(3)
let voc7 = vector(3)
let vs7 = vector(3)
let vpc7 = vector(3)

let ix = 0
while ix < 3
  let vxv = xlev[ix]
  alter vx dc = vxv
  let k = 0
  while k < 12
    let c = codes[k]
    let j = 0
    while j < 8
      let bit = floor(c/2^j) - 2*floor(c/2^(j+1))
      let von = bit*vd
      let voff = (1 - bit)*vd
      alter vt$&j dc = von
      alter vd$&j dc = voff
      let j = j + 1
    end
    op
    let const.lev[12*ix + k] = -i(vx)

    * voltage across the drain-side stacks of the msb at code 255 (node voltages, so it reads the same on the
    * schematic and on the extracted netlist): stage-2 output unit, its cascode, stage-1 units, their cascode
    if c = 255
      let const.vo7[ix] = v(xdut.o7)
      let const.voc7[ix] = v(xdut.c7) - v(xdut.o7)
      let const.vs7[ix] = const.vd - v(xdut.s7_1)
      let const.vpc7[ix] = v(xdut.s7_1) - v(xdut.n7)
    end
    setplot const
    let k = k + 1
  end
  let ix = ix + 1
end

setplot const
let lsb = lev[11]/255
let i_fs = lev[11]
let i_fs_055 = lev[35-12]
let i_fs_top = lev[35]
echo "i_fs = $&i_fs"
echo "i_fs_x055 = $&i_fs_055"
echo "i_fs_xtop = $&i_fs_top"
let err_fs_x_lsb = max(abs(i_fs_055 - i_fs), abs(i_fs_top - i_fs))/lsb
echo "fs_change_over_x_lsb = $&err_fs_x_lsb"

* bit currents, each as the difference with that bit on and off
let ib = vector(8)
let j = 0
while j < 8
  let ib[j] = lev[j+1] - lev[0]
  let val = ib[j]
  echo "i_b$&j = $&val"
  let j = j + 1
end
let i_off = lev[0]
echo "i_off = $&i_off"

* ratio error against 2^x i_b0, in lsb of i_fs/255
let j = 1
let worst = 0
while j < 8
  let e = abs(ib[j] - 2^j*ib[0])/lsb
  echo "ratio_err_lsb_b$&j = $&e"
  let j = j + 1
end

* superposition: level minus the sum of its bit currents
let s127 = lev[0] + ib[0] + ib[1] + ib[2] + ib[3] + ib[4] + ib[5] + ib[6]
let s128 = lev[0] + ib[7]
let s255 = s127 + ib[7]
let sup127 = abs(lev[9] - s127)/lsb
let sup128 = abs(lev[10] - s128)/lsb
let sup255 = abs(lev[11] - s255)/lsb
echo "superpos_127_lsb = $&sup127"
echo "superpos_128_lsb = $&sup128"
echo "superpos_255_lsb = $&sup255"
let dnl_mid = abs(lev[10] - lev[9] - lsb)/lsb
echo "dnl_mid_lsb = $&dnl_mid"
let step_mid = (lev[10] - lev[9])/lsb
echo "step_mid_lsb = $&step_mid"

* msb stacks at code 255, at x = 0.8 v, 0.55 v and vdda - 0.6 v (volts across each stack)
let j = 0
while j < 3
  let a = vo7[j]
  let b = voc7[j]
  let c = vs7[j]
  let d = vpc7[j]
  echo "x level $&j: v_o7 $&a, v_c7-o7 $&b, vdda-s7 $&c, v_s7-n7 $&d"
  let j = j + 1
end
let vo7min = vecmin(vo7)
let voc7min = vecmin(voc7)
echo "vds_out_unit_min_v = $&vo7min"
echo "vds_out_cascode_min_v = $&voc7min"

* supply at code 0 (all dumped, most current), from a short transient
let j = 0
while j < 8
  alter vt$&j dc = 0
  alter vd$&j dc = vd
  let j = j + 1
end
alter vx dc = 0.8
tran 1n 400n
meas tran iddm avg i(vdda) from=200n to=400n
let idd = -iddm
echo "idd_code0 = $&idd"
.endc
.end
