* chain.sp : four-stage CPAL chain on two-phase power-clocks
* ------------------------------------------------------------------
* A driver on phi2, four judged stages on phi1, phi2, phi1, phi2 and a
* load on phi1, all with the capacitance load on each output (2 fF unless
* a row sets it) besides the next stage's input. The source pulses on
* phi1's timing, so the fourth stage shows each bit two periods later.
* The run starts from power-up with no initial condition. Every time in
* it scales with the parameter period of phases.sp, which a row may set.
* lowtide.benches.chain reads chain.dat and prints the figures.
* ------------------------------------------------------------------

.param plant=0 couple=0 load=2f
.option method=gear reltol=1e-4

* supplies and power-clocks
.include phases.sp

* ideal dual-rail source: phi1's pulse on IN for a 1, on INb for a 0;
* the data plays 12 periods of 1 0, the pattern and 2 periods of 0
.include chain_source.sp
bin  in0  0 v = v(phi1) * v(data)
binb in0b 0 v = v(phi1) * (1 - v(data))

* phase current of each judged stage
vj1 phi1 pj1 0
vj2 phi2 pj2 0
vj3 phi1 pj3 0
vj4 phi2 pj4 0

* chain
xdrv  in0 in0b d0 d0b phi2 vgnd vnb vpb vpwr lowtide__cpal_buf_1
x1    d0  d0b  s1 s1b pj1  vgnd vnb vpb vpwr judged_odd
x2    s1  s1b  s2 s2b pj2  vgnd vnb vpb vpwr judged_even
x3    s2  s2b  s3 s3b pj3  vgnd vnb vpb vpwr judged_odd
x4    s3  s3b  s4 s4b pj4  vgnd vnb vpb vpwr judged_even
xload s4  s4b  l5 l5b phi1 vgnd vnb vpb vpwr lowtide__cpal_buf_1

* drives of the judged stages: stages 1 and 3 are buf_1, stages 2 and 4
* buf_2, so that each drive is judged driving and driven by the other
.subckt judged_odd in inb out outb phi vgnd vnb vpb vpwr
xcell in inb out outb phi vgnd vnb vpb vpwr lowtide__cpal_buf_1
.ends
.subckt judged_even in inb out outb phi vgnd vnb vpb vpwr
xcell in inb out outb phi vgnd vnb vpb vpwr lowtide__cpal_buf_2
.ends

* output loads besides the next stage's input
cd0  d0  0 {load}
cd0b d0b 0 {load}
cs1  s1  0 {load}
cs1b s1b 0 {load}
cs2  s2  0 {load}
cs2b s2b 0 {load}
cs3  s3  0 {load}
cs3b s3b 0 {load}
cs4  s4  0 {load}
cs4b s4b 0 {load}
cl5  l5  0 {load}
cl5b l5b 0 {load}

* stranded OUTb, planted only where a row sets plant = 1: 3.3 fC into the
* first judged stage's OUTb early in its first phase pulse, so that the
* power-up race leaves OUTb high against the first 1 that arrives
bplant 0 s1b i = {plant} * 6u * max(0, min(1, min((time - 0.2n) / 0.05n, (0.8n - time) / 0.05n)))

* coupling probe (finding F3), set only where a row sets couple: a capacitor
* from the third judged stage's INb, an output of phi2 that floats low while
* phi1 is high, to phi1, which rises while it floats. The third stage is
* buf_1, the drive that a lifted input upsets first.
ccouple s2b phi1 {max(couple, 1e-21)}

* period as a source, for the control block
vperiod nperiod 0 {period}

.control
set wr_singlescale
set wr_vecnames

* 46 periods at a step of 1/1000 and a largest step of 1/500 of the
* period, 10p and 20p at 10n, so that a run writes as many points at
* any period
let period = @vperiod[dc]
let tstep  = period / 1000
let tstop  = 46 * period
let tmax   = period / 500
tran $&tstep $&tstop 0 $&tmax
wrdata chain.dat v(phi1) v(phi2) v(in0) v(in0b) v(d0) v(d0b)
+ v(s1) v(s1b) v(s2) v(s2b) v(s3) v(s3b) v(s4) v(s4b)
+ v(x1.xcell.x) v(x1.xcell.y) i(vj1) v(x2.xcell.x) v(x2.xcell.y) i(vj2)
+ v(x3.xcell.x) v(x3.xcell.y) i(vj3) v(x4.xcell.x) v(x4.xcell.y) i(vj4)
.endc
.end
