* oxide_input_held_high.sp : IN held high on one CPAL buffer at tt
{models}
.include "{netlist}"
.temp 25
.option method=gear reltol=1e-4
xdut in inb out outb phi vgnd vnb vpb vpwr lowtide__cpal_buf_1
vvpwr vpwr 0 1.8
vvpb  vpb  0 1.8
vvgnd vgnd 0 0
vvnb  vnb  0 0

* IN stays at 1.8 V, as the inner input of an entry cell under a constant D
* would; the operating point settles X as the long hold does
vin  in  0 1.8
vinb inb 0 0
vphi phi 0 pulse(0 1.8 5n 1.25n 1.25n 1.25n 10n)
cout  out  0 3f
coutb outb 0 3f

.control
tran 20p 100n 0 50p
meas tran peak_first max v(xdut.x) from=5n  to=10n
meas tran peak_last  max v(xdut.x) from=95n to=100n
.endc
.end
