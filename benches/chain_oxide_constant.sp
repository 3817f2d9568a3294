* chain_oxide_constant.sp : settled X and Y of a CPAL stage under constant data
* ------------------------------------------------------------------
* Under constant 1 each IN pulse charges X a little further, under
* constant 0 each INb pulse does the same to Y, and from power-up they
* settle only after thousands of periods. So X and Y start from an .ic
* level, and the level is bisected on the sign of its drift from
* period 2 to period 22. A last run from the settled levels writes
* constant.dat, from which lowtide.chain prints the peaks and the
* largest oxide voltage. Every run is in this one ngspice process.
* ------------------------------------------------------------------

.param xs=1 ys=1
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

.ic v(xdut1.x)={xs} v(xdut0.y)={ys}

.control
set wr_singlescale
set wr_vecnames

* bracket, 0.3 to 1.2 times the supply
let supply = @vvpwr[dc]
let xlow  = 0.3 * supply
let xhigh = 1.2 * supply
let ylow  = xlow
let yhigh = xhigh
let bottom = xlow
let top    = xhigh

* bisection: the level at 20 ns is X's before phi1's third rise
let step = 0
while step < 8
  let xmid = (xlow + xhigh) / 2
  let ymid = (ylow + yhigh) / 2
  alterparam xs = $&xmid
  alterparam ys = $&ymid
  reset
  tran 10p 220n 0 20p
  meas tran x_first find v(xdut1.x) at=20n
  meas tran x_last  find v(xdut1.x) at=220n
  meas tran y_first find v(xdut0.y) at=20n
  meas tran y_last  find v(xdut0.y) at=220n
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

* settled run
let xmid = (xlow + xhigh) / 2
let ymid = (ylow + yhigh) / 2
let bracket_mv = 1000 * (xhigh - xlow)
print bracket_mv
alterparam xs = $&xmid
alterparam ys = $&ymid
reset
tran 10p 60n 0 20p
meas tran settled_x_v find v(xdut1.x) at=20n
meas tran settled_y_v find v(xdut0.y) at=20n
wrdata constant.dat v(phi1) v(a1) v(a1b) v(b1) v(b1b) v(xdut1.x) v(xdut1.y)
+ v(a0) v(a0b) v(b0) v(b0b) v(xdut0.x) v(xdut0.y)
.endc
.end
