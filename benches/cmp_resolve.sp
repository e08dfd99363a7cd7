ambsar_cmp resolution of half-LSB and overdriven cycles

.param lsb=200n
.param flip=0
.param iod=51.2u

* reset while the clock is high, released at 125 ns of each 250 ns cycle
vdda vdda 0 {vdd}
vrst rstd 0 pulse({vdd} 0 124.5n 1n 1n 124n 250n)
vrstn rstnd 0 pulse(0 {vdd} 124.5n 1n 1n 124n 250n)
rrst rstd rst 200
rrstn rstnd rstn 200

* net current into x, a new value 0.5 ns after each rising clock edge, with 2 ns edges
* (the t/h hand-over and the dac's make-before-break reach x through its cascodes):
* balanced, -0.5, +0.5, +overdrive, -0.5, -overdrive, +0.5 lsb about the flip point;
* then two cycles whose current reverses at reset release, so that the chain must flip
inet 0 x pwl(0 {flip}
+ 250.5n {flip} 252.5n {flip-lsb/2}
+ 500.5n {flip-lsb/2} 502.5n {flip+lsb/2}
+ 750.5n {flip+lsb/2} 752.5n {iod}
+ 1000.5n {iod} 1002.5n {flip-lsb/2}
+ 1250.5n {flip-lsb/2} 1252.5n {-iod}
+ 1500.5n {-iod} 1502.5n {flip+lsb/2}
+ 1750.5n {flip+lsb/2} 1752.5n {flip-lsb/2} 1875n {flip-lsb/2} 1877n {flip+lsb/2}
+ 2000.5n {flip+lsb/2} 2002.5n {flip+lsb/2} 2125n {flip+lsb/2} 2127n {flip-lsb/2})
rsrc vdda x 20meg
rsnk x 0 20meg

* dac outputs and steering, t/h output, wire
cx x 0 0.7p
* logic bridge input and wire
ccmp cmp 0 10f

xdut vdda 0 x rst rstn cmp ambsar_cmp

.control
set num_threads=1
* flip point: bisection on the net current over one cycle, ten steps
set lo = -1e-6
set hi = 1e-6
repeat 10
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam flip = $mid
  reset
  tran 0.2n 250n
  meas tran dec find v(cmp) at=249n
  meas tran vd find v(vdda) at=1n
  if dec gt vd/2
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
let flip = ($lo + $hi)/2
set flip = "$&flip"
alterparam flip = $flip
reset
tran 0.2n 2250n
meas tran vd find v(vdda) at=1n
meas tran vm find v(x) at=120n
meas tran xmax max v(x) from=125n to=2250n
meas tran xmin min v(x) from=125n to=2250n

* time from release until cmp enters its band (0.8 or 0.2 of vdda) for good
let expect = vector(9)
let expect[1] = 0
let expect[2] = 1
let expect[3] = 1
let expect[4] = 0
let expect[5] = 0
let expect[6] = 1
let expect[7] = 1
let expect[8] = 0
let worst = 0
let worstrev = 0
let cycle = 1
while cycle lt 9
  let trel = 250n*cycle + 125n
  let tend = 250n*cycle + 249n
  let e = expect[cycle]
  if e gt 0.5
    let dd = v(cmp) - 0.8*vd
  else
    let dd = 0.2*vd - v(cmp)
  end
  let dd = (time gt trel)*(dd + 1) - 1
  meas tran dend find dd at=$&tend
  if dend gt 0
    let tfrom = trel - 1n
    meas tran tin when dd=0 cross=last from=$&tfrom to=$&tend
    let res = (tin - trel)*1e9
    if res lt 0
      let res = 0
    end
  else
    let res = 1e3
  end
  echo "cycle $&cycle expect $&e resolve $&res ns"
  if cycle lt 7
    if res gt worst
      let worst = res
    end
  else
    if res gt worstrev
      let worstrev = res
    end
  end
  let cycle = cycle + 1
end
let flip_lsb = $flip/200n

* excursion of x from v_m: its peak, and settled at the end of each reset and of each integration
let up = xmax - vm
let down = vm - xmin
let peak = 1e3*(up*(up ge down) + down*(down gt up))
let settled = 0
let cycle = 1
while cycle lt 9
  let tr = 250n*cycle + 120n
  let ti = 250n*cycle + 245n
  meas tran xr find v(x) at=$&tr
  meas tran xi find v(x) at=$&ti
  let dr = 1e3*abs(xr - vm)
  let di = 1e3*abs(xi - vm)
  if dr gt settled
    let settled = dr
  end
  if di gt settled
    let settled = di
  end
  let cycle = cycle + 1
end
echo "vm_v = $&vm"
echo "flip_lsb = $&flip_lsb"
echo "x_peak_mv = $&peak"
echo "x_settled_mv = $&settled"
echo "resolve_reversed_ns = $&worstrev"
echo "resolve_ns = $&worst"
.endc
.end
