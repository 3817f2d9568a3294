* chain_constant.sp : circuit and bisection of the constant-data benches
* ------------------------------------------------------------------
* Included by chain_oxide_constant.sp (buf_1) and
* chain_oxide_constant_2.sp (buf_2), which place the drive under test
* as xdut between the nodes a, ab, b and bb and set constant and start.
* ------------------------------------------------------------------

.option method=gear reltol=1e-4

* supplies and power-clocks
.include phases.sp

* driver and load are buf_1, as on the chain's judged stages
xdrv  din dinb a ab phi2 vgnd vnb vpb vpwr lowtide__cpal_buf_1
xload b   bb   c cb phi2 vgnd vnb vpb vpwr lowtide__cpal_buf_1
* they charge over thousands of periods too, so they start from the same
* level as the drive under test, X under a 1 and Y under a 0
.ic v(xdrv.x)={constant * start} v(xdrv.y)={(1 - constant) * start}
.ic v(xload.x)={constant * start} v(xload.y)={(1 - constant) * start}

* loads, 2 fF as in the chain
ca  a  0 2f
cab ab 0 2f
cb  b  0 2f
cbb bb 0 2f
cc  c  0 2f
ccb cb 0 2f

.control
set wr_singlescale
set wr_vecnames

* bracket, 0.55 to 0.95 times the supply
let supply = @vvpwr[dc]
let one    = @vconstant[dc]
let low    = 0.55 * supply
let high   = 0.95 * supply
let bottom = low
let top    = high
* declared before the first run, so that they outlive each run's plot
let settled    = 0
let above      = 0
let below      = 0
let bracket_mv = 0

* bisection on the rise from period 3 to period 103, each level taken
* 0.5 ns before phi1 rises, while the node is flat: at the edge itself a
* sample catches a step-dependent part of the bootstrap. The first two
* periods after the start hold a step of some 14 mV that is not drift.
* A node charged from below climbs by a fraction of a millivolt in 100
* periods near its settled level, and buf_2's X rests within 0.1 mV over
* 200 periods anywhere from there to some 0.15 V above, so the settled
* level is the one from which the node rises by at most 0.2 mV in 100
* periods, a margin well above the simulator's tolerance.
let step = 0
while step < 6
  let middle = (low + high) / 2
  alterparam start = $&middle
  reset
  tran 10p 1030n 0 20p
  if one > 0.5
    meas tran first find v(xdut.x) at=29.5n
    meas tran last  find v(xdut.x) at=1029.5n
  else
    meas tran first find v(xdut.y) at=29.5n
    meas tran last  find v(xdut.y) at=1029.5n
  end
  if last - first > 0.2m
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end

* a level at either end of the bracket was never bracketed
if low = bottom
  echo Error: the charged node drifts down from every start level
end
if high = top
  echo Error: the charged node drifts up from every start level
end

* check: from 30 mV below the settled level the node must rise by more
* than 0.4 mV over periods 3 to 203, and from 30 mV above by no more;
* lowtide.benches.chain reads below.dat and above.dat and fails the run
* where either does not
let settled = (low + high) / 2
let bracket_mv = 1000 * (high - low)
print bracket_mv
let above = settled + 0.03
alterparam start = $&above
reset
tran 10p 2030n 0 20p
if one > 0.5
  let charged = v(xdut.x)
else
  let charged = v(xdut.y)
end
wrdata above.dat v(phi1) charged
let below = settled - 0.03
alterparam start = $&below
reset
tran 10p 2030n 0 20p
if one > 0.5
  let charged = v(xdut.x)
else
  let charged = v(xdut.y)
end
wrdata below.dat v(phi1) charged

* settled run
alterparam start = $&settled
reset
tran 10p 60n 0 20p
if one > 0.5
  meas tran settled_v find v(xdut.x) at=19.5n
  let charged = v(xdut.x)
else
  meas tran settled_v find v(xdut.y) at=19.5n
  let charged = v(xdut.y)
end
wrdata constant.dat v(phi1) v(a) v(ab) v(b) v(bb) v(xdut.x) v(xdut.y) charged
.endc
