* phases.sp : supplies and two-phase power-clocks of the chain benches
* ------------------------------------------------------------------
* Included by chain.sp and chain_constant.sp. Each phase is a trapezoid
* with T/8 ramps, and phi2 is phi1 half a period later.
* ------------------------------------------------------------------

* B sources set no breakpoint; with PWL or PULSE phases ngspice 45 stops
* at a phase corner with 'timestep too small' (one ulp) on these decks.
.param period=10n ramp={period/8}
.func trapezoid(t) {max(0, min(1, min(t / ramp, (3 * ramp - t) / ramp)))}
.func cycle(t) {t - period * floor(t / period)}
vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0
bphi1 phi1 0 v = {vdd} * trapezoid(cycle(time))
bphi2 phi2 0 v = {vdd} * trapezoid(cycle(time - period / 2))
