* gate_ramp.sp : one PHI trapezoid through the OUT transmission gate at tt
{models}
.temp 25
.option method=gear reltol=1e-4
vvdd pvdd 0 1.8
{gate}
cload tout 0 {load}
bgate tgate 0 v = {start} + {slope} * v(tphase)

* T/8 ramps and a flat top of T/8 at the 10 ns period
vphase tphase 0 pwl(0 0 1n 0 2.25n 1.8 3.5n 1.8 4.75n 0 7n 0)

.control
tran 1p 7n
let power = -v(tphase) * i(vphase)
meas tran lost integ power from=0 to=7n
.endc
.end
