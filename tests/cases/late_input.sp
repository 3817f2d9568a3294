* late_input.sp : IN rises while PHI is high on one CPAL buffer at tt
{models}
.include "{netlist}"
.temp 25
.option method=gear reltol=1e-4
xdut in inb out outb phi vgnd vnb vpb vpwr lowtide__cpal_buf_1
vvpwr vpwr 0 1.8
vvpb  vpb  0 1.8
vvgnd vgnd 0 0
vvnb  vnb  0 0

* INb pulses, PHI rises and OUTb goes high; then IN rises with PHI still high
vinb inb 0 pwl(0 0 1.25n 1.8 2.5n 1.8 3.75n 0)
vphi phi 0 pwl(0 0 5n 0 6.25n 1.8 20n 1.8)
vin  in  0 pwl(0 0 8n 0 9.25n 1.8 20n 1.8)
cout  out  0 3f
coutb outb 0 3f
.ic v(xdut.x)=0 v(xdut.y)=0 v(out)=0 v(outb)=0

.control
tran 20p 20n 0 50p
meas tran out_high  max v(out)  from=8n to=20n
meas tran outb_low  min v(outb) from=8n to=20n
.endc
.end
