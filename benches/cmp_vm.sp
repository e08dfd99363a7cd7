ambsar_cmp switching point and supply current

* reset held for 1 us, then clocked at 4 mhz with no net current
vdda vdda 0 {vdd}
vrst rstd 0 pulse({vdd} 0 1124.5n 1n 1n 124n 250n)
vrstn rstnd 0 pulse(0 {vdd} 1124.5n 1n 1n 124n 250n)
rrst rstd rst 200
rrstn rstnd rstn 200

rsrc vdda x 20meg
rsnk x 0 20meg
cx x 0 0.7p
ccmp cmp 0 10f

xdut vdda 0 x rst rstn cmp ambsar_cmp

.control
set num_threads=1
tran 0.5n 2250n
meas tran vd find v(vdda) at=10n
meas tran vm avg v(x) from=900n to=1100n
meas tran ireset avg i(vdda) from=900n to=1100n
meas tran iclock avg i(vdda) from=1250n to=2250n
let idd_reset_ua = -1e6*ireset
let idd_ua = -1e6*iclock
let low = 1e3*(vm - 0.65)
let high = 1e3*(vd - 0.65 - vm)
let margin = low*(low le high) + high*(high lt low)
echo "vm_v = $&vm"
echo "vm_margin_mv = $&margin"
echo "idd_reset_ua = $&idd_reset_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
