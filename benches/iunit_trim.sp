ambsar_iunit trim steps and bias lines
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 2u
rref vdda iref 1g
vword word 0 0
btrim0 trim0 0 v = {vddd} * (floor(v(word) + 0.5) - 2*floor((v(word) + 0.5)/2))
btrim1 trim1 0 v = {vddd} * (floor((v(word) + 0.5)/2) - 2*floor((v(word) + 0.5)/4))
btrim2 trim2 0 v = {vddd} * (floor((v(word) + 0.5)/4) - 2*floor((v(word) + 0.5)/8))
btrim3 trim3 0 v = {vddd} * (floor((v(word) + 0.5)/8) - 2*floor((v(word) + 0.5)/16))
btrim4 trim4 0 v = {vddd} * (floor((v(word) + 0.5)/16) - 2*floor((v(word) + 0.5)/32))
vitr itr 0 1.0
vbu bu 0 0.8
xu vdda vddd 0 iref itr trim0 trim1 trim2 trim3 trim4 vbn vcasn ambsar_iunit
* a bias unit as the blocks use it
xbuc bu vcasn bum 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xbud bum vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.control
set num_threads=1
dc vword 0 31 1
let itr = -i(vitr)
let steps = (itr[1,31] - itr[0,30]) / itr[16] * 100
let itr16_na = itr[16]*1e9
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let span_lo_pct = (itr[0]/itr[16] - 1)*100
let span_hi_pct = (itr[31]/itr[16] - 1)*100
let bias_unit_ua = -i(vbu)[16]*1e6
let vbn_v = v(vbn)[16]
let vcasn_v = v(vcasn)[16]
let idd_ua = -(i(vdda)[16] + i(vddd)[16])*1e6
print itr16_na step_min_pct step_max_pct span_lo_pct span_hi_pct bias_unit_ua vbn_v vcasn_v idd_ua
.endc
.end
