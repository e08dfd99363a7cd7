ambsar dnl: the dac's bit currents after trim, with the unit-current mirror
* iunit first, then the dac: the mismatch draws follow netlist order, as in the model bench
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 2u
rref vdda iref 1g
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vddd}
xiunit vdda vddd 0 iref itr trim0 trim1 trim2 trim3 trim4 vbn vcasn ambsar_iunit
xdac vdda 0 itr itr vbn vcasn b0 b1 b2 b3 b4 b5 b6 b7 b0n b1n b2n b3n b4n b5n b6n b7n x dump ambsar_dac
* x held near the comparator's switching point
vx x 0 {0.5*vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vb7 b7 0 0
vn0 b0n 0 {vdd}
vn1 b1n 0 {vdd}
vn2 b2n 0 {vdd}
vn3 b3n 0 {vdd}
vn4 b4n 0 {vdd}
vn5 b5n 0 {vdd}
vn6 b6n 0 {vdd}
vn7 b7n 0 {vdd}
* each op starts from the junctions' voltages, where the direct iteration never converges on this netlist: go
* straight to gmin stepping (the same figures to seven digits, in two thirds of the time)
.option noopiter
.control
set num_threads=1
* vectors made before the first analysis live in the const plot and outlast each op
let vd = 0
let vrow = @vdda[dc]
let vrowl = @vddd[dc]
let vl = 0
let level = 0
let trim_word = 16
let word = 16
let guess = 16
let word1 = 16
let glev = 0
let known = 0
let itr_now = 0
let itr_v = 0
let lev = vector(12)
let code = 255
let step = 0

* the trim as the converter makes it: the word searched at 1.8 V and 27 C, then held at the row's supply and
* temperature; the run keeps its mismatch draw across alter and reset
option temp=27
let vd = 1.8
alter vdda dc = vd
let vl = 1.8
alter vddd dc = vl
alter vx dc = 0.5*vd
* code 255 at word 16, at the word that the iunit's nominal step puts nearest 51.0 uA, and at that word's
* neighbour on the side of 51.0 uA: the trim bits' own mismatch moves a step by up to a third, but the current
* rises with the word, so that neighbour is the nearer of the two; the nearest of the three is kept, and a word
* already simulated is not simulated again
let best = 16
let bestres = 1
let bestlev = 0
let trial = 0
while trial < 3
  if trial = 0
    let word = 16
  end
  if trial = 1
    let guess = floor(16 + 256*(51.0e-6/lev[0] - 1) + 0.5)
    let word = guess
  end
  if trial = 2
    let word = guess + 1
    if glev gt 51.0e-6
      let word = guess - 1
    end
  end
  if word lt 0
    let word = 0
  end
  if word gt 31
    let word = 31
  end
  let known = 0
  if trial gt 0
    if word = 16
      let known = 1
      let level = lev[0]
    end
  end
  if trial = 2
    if word = word1
      let known = 1
      let level = glev
    end
  end
  if known = 0
    let j = 0
    while j < 5
      let tv = (floor(word/2^j) - 2*floor(word/2^(j+1)))*vl
      alter vt$&j dc = tv
      let j = j + 1
    end
    let j = 0
    while j < 8
      alter vb$&j dc = vd
      alter vn$&j dc = 0
      let j = j + 1
    end
    op
    let const.level = -i(vx)
    setplot const
  end
  if trial = 0
    let lev[0] = level
  end
  if trial = 1
    let word1 = word
    let glev = level
  end
  if abs(level - 51.0e-6) lt bestres
    let bestres = abs(level - 51.0e-6)
    let best = word
    let bestlev = level
  end
  let trial = trial + 1
end
let trim_word = best
let i_fs_trim = bestlev
let residual_lsb = bestres/200e-9

* back to the row's supply and temperature: reset restores the deck's .temp
reset
setplot const
let vd = vrow
alter vdda dc = vd
let vl = vrowl
alter vddd dc = vl
alter vx dc = 0.5*vd
let j = 0
while j < 5
  let tv = (floor(best/2^j) - 2*floor(best/2^(j+1)))*vl
  alter vt$&j dc = tv
  let j = j + 1
end

* the levels at the kept word: code 255, code 0, each bit alone, codes 127 and 128
let step = 1
while step < 13
  if step = 1
    let code = 255
  end
  if step = 2
    let code = 0
  end
  if step gt 2
    let code = 2^(step - 3)
  end
  if step = 11
    let code = 127
  end
  if step = 12
    let code = 128
  end
  let j = 0
  while j < 8
    let bit = floor(code/2^j) - 2*floor(code/2^(j+1))
    let von = bit*vd
    let voff = (1 - bit)*vd
    alter vb$&j dc = von
    alter vn$&j dc = voff
    let j = j + 1
  end
  op
  let const.level = -i(vx)
  let const.itr_now = v(itr)
  setplot const
  let lev[step - 1] = level
  * itr at code 255, which the model bench takes
  if step = 1
    let itr_v = itr_now
  end
  let step = step + 1
end

* lev: 0 code 255, 1 code 0, 2..9 bits 0..7 alone, 10 code 127, 11 code 128
let i_fs = lev[0]
let i_zero = lev[1]
let i_b0 = lev[2] - lev[1]
let i_b1 = lev[3] - lev[1]
let i_b2 = lev[4] - lev[1]
let i_b3 = lev[5] - lev[1]
let i_b4 = lev[6] - lev[1]
let i_b5 = lev[7] - lev[1]
let i_b6 = lev[8] - lev[1]
let i_b7 = lev[9] - lev[1]
let sum127 = i_b0 + i_b1 + i_b2 + i_b3 + i_b4 + i_b5 + i_b6 + lev[1]
let sum255 = sum127 + i_b7
let sup127 = abs(lev[10] - sum127)/200e-9
let sup128 = abs(lev[11] - (i_b7 + lev[1]))/200e-9
let sup255 = abs(lev[0] - sum255)/200e-9
let superposition_lsb = max(max(sup127, sup128), sup255)
let fs_err_lsb = abs(i_fs - 51.0e-6)/200e-9
print trim_word i_fs_trim residual_lsb i_fs i_zero i_b0 i_b1 i_b2 i_b3 i_b4 i_b5 i_b6 i_b7 superposition_lsb fs_err_lsb
.endc
.end
