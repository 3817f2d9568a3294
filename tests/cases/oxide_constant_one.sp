* oxide_constant_one.sp : constant 1 through one CPAL buffer at tt
{models}
.include "{netlist}"
.temp 25
.option method=gear reltol=1e-4
xdut in inb out outb phi vgnd vnb vpb vpwr lowtide__cpal_buf_1
vvpwr vpwr 0 1.8
vvpb  vpb  0 1.8
vvgnd vgnd 0 0
vvnb  vnb  0 0

* IN pulses on phi1 timing every period, the cell runs on phi2
vin  in  0 pulse(0 1.8 0  1.25n 1.25n 1.25n 10n)
vinb inb 0 0
vphi phi 0 pulse(0 1.8 5n 1.25n 1.25n 1.25n 10n)
cout  out  0 3f
coutb outb 0 3f
.ic v(xdut.x)=0 v(xdut.y)=0 v(out)=0 v(outb)=0

.control
tran 20p 2u 0 50p
meas tran peak_1   max v(xdut.x) from=5n    to=10n
meas tran peak_10  max v(xdut.x) from=95n   to=100n
meas tran peak_100 max v(xdut.x) from=995n  to=1000n
meas tran peak_200 max v(xdut.x) from=1995n to=2000n
.endc
.end
