* vtn_charge.sp : one input pulse charges X through N1 at tt
{models}
.include "{netlist}"
.temp 25
.option method=gear reltol=1e-4
xdut in inb out outb phi vgnd vnb vpb vpwr lowtide__cpal_buf_1
vvpwr vpwr 0 1.8
vvpb  vpb  0 1.8
vvgnd vgnd 0 0
vvnb  vnb  0 0

* the chain's input pulse: T/8 rise, T/8 high, T/8 fall, PHI held low
vin  in  0 pwl(0 0 0.1n 0 1.35n 1.8 2.6n 1.8 3.85n 0 5n 0)
vinb inb 0 0
vphi phi 0 0
cout  out  0 2f
coutb outb 0 2f
.ic v(xdut.x)=0 v(xdut.y)=0 v(out)=0 v(outb)=0

.control
tran 5p 5n
meas tran x_charged max v(xdut.x) from=0 to=5n
.endc
.end
