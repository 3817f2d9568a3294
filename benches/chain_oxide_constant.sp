* chain_oxide_constant.sp : settled X and Y of buf_1 under constant data
* ------------------------------------------------------------------
* lowtide__cpal_buf_1 sits between a buf_1 driver and a buf_1 load as
* on the chain's judged stages, under a constant 1 (constant = 1) or a
* constant 0 (constant = 0). Under a constant 1 each IN pulse charges X
* a little further, under a constant 0 each INb pulse does the same to
* Y, and from power-up they settle only after thousands of periods. So
* the charged node starts from an .ic level (start), and the settled
* level, from which the node rises by at most 0.2 mV in 100 periods, is
* bisected (benches/chain_constant.sp). Runs from 30 mV above and below
* it check it, and a last run from it writes constant.dat, from which
* lowtide.benches.chain prints the peak and the largest oxide voltage. Each
* value is a run of its own, so that the bisections run side by side.
* ------------------------------------------------------------------

.param constant=1 start=1

* driver input: phi1 on IN for a constant 1, on INb for a constant 0. In a
* B source ngspice reads braces as parentheses, so each parameter stands
* in braces of its own.
bdin  din  0 v = ({constant}) * v(phi1)
bdinb dinb 0 v = (1 - {constant}) * v(phi1)
vconstant constant 0 {constant}

xdut a ab b bb phi1 vgnd vnb vpb vpwr lowtide__cpal_buf_1
.ic v(xdut.x)={constant * start} v(xdut.y)={(1 - constant) * start}

.include chain_constant.sp
.end
