ambsar trim settle: the dac's full-scale current after the trim search's largest word steps
* iunit and dac as in the converter; all bits to x, x held near the comparator's switching point
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 2u
rref vdda iref 1g
cref iref 0 1p

* word 16, then 24 at 1 us, 16 at 41 us, 8 at 81 us and 16 at 121 us (bit 3 up and down, then bits 3 and 4
* down and up): the largest steps the binary search takes, 8 words each way
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 pwl(0 0 1u 0 1.001u {vddd} 41u {vddd} 41.001u 0 81u 0 81.001u {vddd} 121u {vddd} 121.001u 0)
vt4 trim4 0 pwl(0 {vddd} 81u {vddd} 81.001u 0 121u 0 121.001u {vddd})

xiunit vdda vddd 0 iref itr trim0 trim1 trim2 trim3 trim4 vbn vcasn ambsar_iunit
xdac vdda 0 itr itr vbn vcasn b0 b1 b2 b3 b4 b5 b6 b7 b0n b1n b2n b3n b4n b5n b6n b7n x dump ambsar_dac

vx x 0 {0.5*vdd}
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vb4 b4 0 {vdd}
vb5 b5 0 {vdd}
vb6 b6 0 {vdd}
vb7 b7 0 {vdd}
vn0 b0n 0 0
vn1 b1n 0 0
vn2 b2n 0 0
vn3 b3n 0 0
vn4 b4n 0 0
vn5 b5n 0 0
vn6 b6n 0 0
vn7 b7n 0 0

.control
set num_threads=1
save i(vx)
* step capped at 50 ns: at tt, slow and fast the slowest write's settling time came within 8 ns of that under a
* 5 ns cap, as under 20 ns, and every write within 15 ns, in under half the time
tran 10n 161u 0 50n
let idac = -i(vx)

* time from each write until the current stays within 0.05 lsb (10 na) of the value that the word
* settles to, taken over the last microsecond before the next write
let writes = vector(4)
let writes[0] = 1u
let writes[1] = 41u
let writes[2] = 81u
let writes[3] = 121u
let worst = 0
let k = 0
while k < 4
  let t0 = writes[k]
  let t1 = t0 + 39u
  let t2 = t0 + 40u
  meas tran ifin avg idac from=$&t1 to=$&t2
  let err = abs(idac - ifin) - 10n
  meas tran tlast when err=0 cross=last from=$&t0 to=$&t2
  let settle = (tlast - t0)*1e6
  let step = (ifin - idac[0])/200n
  let t19 = t0 + 19u
  meas tran i19 find idac at=$&t19
  let drift = (ifin - i19)/200n
  echo "write $&k settle_us $&settle final_ua $&ifin drift_19_to_40us_lsb $&drift"
  if settle gt worst
    let worst = settle
  end
  let k = k + 1
end
meas tran i16 avg idac from=0.5u to=1u
meas tran i24 avg idac from=40u to=41u
meas tran i8 avg idac from=120u to=121u
let step_up_lsb = (i24 - i16)/200n
let step_down_lsb = (i16 - i8)/200n
echo "step_up_lsb = $&step_up_lsb"
echo "step_down_lsb = $&step_down_lsb"
echo "trim_settle_us = $&worst"
.endc
.end
