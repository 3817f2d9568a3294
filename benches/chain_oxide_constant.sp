* chain_oxide_constant.sp : settled X and Y of a CPAL stage under constant data
* ------------------------------------------------------------------
* Each drive of the buffer is under test, buf_1 (xdut1, xdut0) and buf_2
* (xdut21, xdut20), each between a buf_1 driver and a buf_1 load as on
* the chain's judged stages. Under constant 1 each IN pulse charges X a little further, under
* constant 0 each INb pulse does the same to Y, and from power-up they
* settle only after thousands of periods. So X and Y start from an .ic
* level, and the level is bisected on the sign of its drift from
* period 2 to period 22. A last run from the settled levels writes
* constant.dat, from which lowtide.chain prints the peaks and the
* largest oxide voltage. Every run is in this one ngspice process.
* ------------------------------------------------------------------

.param xs=1 ys=1 xs2=1 ys2=1
.option method=gear reltol=1e-4

* supplies and power-clocks: T/8 ramps, phi2 is phi1 half a period later.
* B sources set no breakpoint; with PWL or PULSE phases ngspice 45 stops
* at a phase corner with 'timestep too small' (one ulp) on these decks.
.param period=10n ramp={period/8}
.func trapezoid(t) {max(0, min(1, min(t / ramp, (3 * ramp - t) / ramp)))}
.func cycle(t) {t - period * floor(t / period)}
vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0
bphi1 phi1 0 v = {vdd} * trapezoid(cycle(time))
bphi2 phi2 0 v = {vdd} * trapezoid(cycle(time - period / 2))

* constant 1: the driver's IN is phi1 itself and its INb is ground
xdrv1  phi1 vgnd a1 a1b phi2 vgnd vnb vpb vpwr lowtide__cpal_buf_1
xdut1  a1   a1b  b1 b1b phi1 vgnd vnb vpb vpwr lowtide__cpal_buf_1
xload1 b1   b1b  c1 c1b phi2 vgnd vnb vpb vpwr lowtide__cpal_buf_1

* constant 0
xdrv0  vgnd phi1 a0 a0b phi2 vgnd vnb vpb vpwr lowtide__cpal_buf_1
xdut0  a0   a0b  b0 b0b phi1 vgnd vnb vpb vpwr lowtide__cpal_buf_1
xload0 b0   b0b  c0 c0b phi2 vgnd vnb vpb vpwr lowtide__cpal_buf_1

* buf_2, constant 1 and constant 0
xdrv21  phi1 vgnd e1 e1b phi2 vgnd vnb vpb vpwr lowtide__cpal_buf_1
xdut21  e1   e1b  f1 f1b phi1 vgnd vnb vpb vpwr lowtide__cpal_buf_2
xload21 f1   f1b  g1 g1b phi2 vgnd vnb vpb vpwr lowtide__cpal_buf_1
xdrv20  vgnd phi1 e0 e0b phi2 vgnd vnb vpb vpwr lowtide__cpal_buf_1
xdut20  e0   e0b  f0 f0b phi1 vgnd vnb vpb vpwr lowtide__cpal_buf_2
xload20 f0   f0b  g0 g0b phi2 vgnd vnb vpb vpwr lowtide__cpal_buf_1

* loads, 2 fF as in the chain
ca1  a1  0 2f
ca1b a1b 0 2f
cb1  b1  0 2f
cb1b b1b 0 2f
cc1  c1  0 2f
cc1b c1b 0 2f
ca0  a0  0 2f
ca0b a0b 0 2f
cb0  b0  0 2f
cb0b b0b 0 2f
cc0  c0  0 2f
cc0b c0b 0 2f
ce1  e1  0 2f
ce1b e1b 0 2f
cf1  f1  0 2f
cf1b f1b 0 2f
cg1  g1  0 2f
cg1b g1b 0 2f
ce0  e0  0 2f
ce0b e0b 0 2f
cf0  f0  0 2f
cf0b f0b 0 2f
cg0  g0  0 2f
cg0b g0b 0 2f

.ic v(xdut1.x)={xs} v(xdut0.y)={ys} v(xdut21.x)={xs2} v(xdut20.y)={ys2}

.control
set wr_singlescale
set wr_vecnames

* bracket, 0.3 to 1.2 times the supply
let supply = @vvpwr[dc]
let xlow  = 0.3 * supply
let xhigh = 1.2 * supply
let ylow  = xlow
let yhigh = xhigh
let x2low  = xlow
let x2high = xhigh
let y2low  = xlow
let y2high = xhigh
let bottom = xlow
let top    = xhigh

* bisection: the level at 20 ns is X's before phi1's third rise
let step = 0
while step < 8
  let xmid = (xlow + xhigh) / 2
  let ymid = (ylow + yhigh) / 2
  let x2mid = (x2low + x2high) / 2
  let y2mid = (y2low + y2high) / 2
  alterparam xs = $&xmid
  alterparam ys = $&ymid
  alterparam xs2 = $&x2mid
  alterparam ys2 = $&y2mid
  reset
  tran 10p 220n 0 20p
  meas tran x_first find v(xdut1.x) at=20n
  meas tran x_last  find v(xdut1.x) at=220n
  meas tran y_first find v(xdut0.y) at=20n
  meas tran y_last  find v(xdut0.y) at=220n
  meas tran x2_first find v(xdut21.x) at=20n
  meas tran x2_last  find v(xdut21.x) at=220n
  meas tran y2_first find v(xdut20.y) at=20n
  meas tran y2_last  find v(xdut20.y) at=220n
  if x_last > x_first
    let xlow = xmid
  else
    let xhigh = xmid
  end
  if y_last > y_first
    let ylow = ymid
  else
    let yhigh = ymid
  end
  if x2_last > x2_first
    let x2low = x2mid
  else
    let x2high = x2mid
  end
  if y2_last > y2_first
    let y2low = y2mid
  else
    let y2high = y2mid
  end
  let step = step + 1
end

* a level at either end of the bracket was never bracketed
if xlow = bottom
  echo Error: X of xdut1 drifts down from every start level
end
if xhigh = top
  echo Error: X of xdut1 drifts up from every start level
end
if ylow = bottom
  echo Error: Y of xdut0 drifts down from every start level
end
if yhigh = top
  echo Error: Y of xdut0 drifts up from every start level
end
if x2low = bottom
  echo Error: X of xdut21 drifts down from every start level
end
if x2high = top
  echo Error: X of xdut21 drifts up from every start level
end
if y2low = bottom
  echo Error: Y of xdut20 drifts down from every start level
end
if y2high = top
  echo Error: Y of xdut20 drifts up from every start level
end

* settled run
let xmid = (xlow + xhigh) / 2
let ymid = (ylow + yhigh) / 2
let x2mid = (x2low + x2high) / 2
let y2mid = (y2low + y2high) / 2
let bracket_mv = 1000 * (xhigh - xlow)
print bracket_mv
alterparam xs = $&xmid
alterparam ys = $&ymid
alterparam xs2 = $&x2mid
alterparam ys2 = $&y2mid
reset
tran 10p 60n 0 20p
meas tran settled_x_v find v(xdut1.x) at=20n
meas tran settled_y_v find v(xdut0.y) at=20n
meas tran settled_x2_v find v(xdut21.x) at=20n
meas tran settled_y2_v find v(xdut20.y) at=20n
wrdata constant.dat v(phi1) v(a1) v(a1b) v(b1) v(b1b) v(xdut1.x) v(xdut1.y)
+ v(a0) v(a0b) v(b0) v(b0b) v(xdut0.x) v(xdut0.y)
+ v(e1) v(e1b) v(f1) v(f1b) v(xdut21.x) v(xdut21.y)
+ v(e0) v(e0b) v(f0) v(f0b) v(xdut20.x) v(xdut20.y)
.endc
.end
