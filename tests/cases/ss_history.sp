* ss_history.sp : PHI to OUT delay at ss after different input histories
{models}
.include "{netlist}"
.temp 100
.option method=gear reltol=1e-4
xdut in inb out outb phi vgnd vnb vpb vpwr lowtide__cpal_buf_1
vvpwr vpwr 0 1.6
vvpb  vpb  0 1.6
vvgnd vgnd 0 0
vvnb  vnb  0 0
vin  in  0 pwl(0 1.6 2.686n 1.6 2.769n 0)
vinb inb 0 0
vphi phi 0 pwl(0 0 5.414n 0 5.664n 1.6 12n 1.6)
cout  out  0 12f
coutb outb 0 12f
.ic v(xdut.x)=0 v(xdut.y)=0 v(out)=0 v(outb)=0
.control
foreach high 2.686 1.5 0.75 0.4
  let t1 = $high * 1e-9
  let t2 = t1 + 83e-12
  alter @vin[pwl] = [ 0 0 1e-10 1.6 $&t1 1.6 $&t2 0 ]
  tran 5p 12n 0 5p
  meas tran delay trig v(phi) val=0.8 rise=1 targ v(out) val=0.8 rise=1
  meas tran xpeak max v(xdut.x) from=5n to=7n
  echo high_ns $high delay $&delay xpeak $&xpeak
end
.endc
.end
