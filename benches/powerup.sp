ambsar power-up: the dac's full-scale current after the supply ramps up from zero
* iunit and dac as in the converter at word 16, all bits to x; every bench level follows the supply
vdda vdda 0 pwl(0 0 1u 0 11u {vdd})
vddd vddd 0 pwl(0 0 1u 0 11u {vddd})
iref vdda iref pwl(0 0 1u 0 11u 2u)
rref vdda iref 1g
cref iref 0 1p

vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 vddd 0

xiunit vdda vddd 0 iref itr trim0 trim1 trim2 trim3 trim4 vbn vcasn ambsar_iunit
xdac vdda 0 itr itr vbn vcasn b0 b1 b2 b3 b4 b5 b6 b7 b0n b1n b2n b3n b4n b5n b6n b7n x dump ambsar_dac

* x held at half the supply, near the comparator's switching point
ex xs 0 vdda 0 0.5
vx x xs 0
vb0 b0 vdda 0
vb1 b1 vdda 0
vb2 b2 vdda 0
vb3 b3 vdda 0
vb4 b4 vdda 0
vb5 b5 vdda 0
vb6 b6 vdda 0
vb7 b7 vdda 0
vn0 b0n 0 0
vn1 b1n 0 0
vn2 b2n 0 0
vn3 b3n 0 0
vn4 b4n 0 0
vn5 b5n 0 0
vn6 b6n 0 0
vn7 b7n 0 0

* trapezoidal integration leaves i(vx) alternating by about +-0.3 lsb from one time step to the next after the
* ramp, which the 0.05 lsb band reads as unsettled; gear does not ring
.option method=gear

.control
set num_threads=1
save i(vx)
tran 10n 201u 0 20n
let idac = -i(vx)

* final value over the last 10 us; times from the end of the 10 us ramp until the current stays within
* 0.5 lsb (100 na) and within 0.05 lsb (10 na) of it
meas tran ifin avg idac from=191u to=201u
meas tran i150 find idac at=150u
let err = abs(idac - ifin) - 100n
meas tran tcoarse when err=0 cross=last from=1u to=201u
let err = abs(idac - ifin) - 10n
meas tran tfine when err=0 cross=last from=1u to=201u
let powerup_us = (tcoarse - 11u)*1e6
let powerup_fine_us = (tfine - 11u)*1e6
let full_scale_ua = ifin*1e6
let drift_150_lsb = (ifin - i150)/200n
echo "full_scale_ua = $&full_scale_ua"
echo "drift_150_lsb = $&drift_150_lsb"
echo "powerup_fine_us = $&powerup_fine_us"
echo "powerup_us = $&powerup_us"
.endc
.end
