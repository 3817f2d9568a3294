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

* bracket, 0.3 to 1.2 times the supply
let supply = @vvpwr[dc]
let one    = @vconstant[dc]
let low    = 0.3 * supply
let high   = 1.2 * supply
let bottom = low
let top    = high

* bisection: the level at 20 ns is the node's before phi1's third rise
let step = 0
while step < 8
  let middle = (low + high) / 2
  alterparam start = $&middle
  reset
  tran 10p 220n 0 20p
  if one > 0.5
    meas tran first find v(xdut.x) at=20n
    meas tran last  find v(xdut.x) at=220n
  else
    meas tran first find v(xdut.y) at=20n
    meas tran last  find v(xdut.y) at=220n
  end
  if last > first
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

* settled run
let middle = (low + high) / 2
let bracket_mv = 1000 * (high - low)
print bracket_mv
alterparam start = $&middle
reset
tran 10p 60n 0 20p
if one > 0.5
  meas tran settled_v find v(xdut.x) at=20n
  let charged = v(xdut.x)
else
  meas tran settled_v find v(xdut.y) at=20n
  let charged = v(xdut.y)
end
wrdata constant.dat v(phi1) v(a) v(ab) v(b) v(bb) v(xdut.x) v(xdut.y) charged
.endc
