=====================
lowtide design review
=====================

1 Findings on the plan
======================

lowtide places the two-phase CPAL buffer on a 7-track SKY130 row, with the
static cells that a CPAL block needs around it. Ten findings, R1 to R10, were
raised against the lowtide plan, and each of them changed it. A finding is
closed only when the test or run named against it exists and passes at the
corners it names. The figures in the failing cases come from schematic-level
ngspice runs on the kit's models with estimated wiring.

The row template and the tap, fill, inverter and CPAL buffer layouts pass
signoff's drc, abutment, lvs, pex, lef and original checks. The template check
(lowtide/layout/check_template.py, tested by tests/test_check_template.py) takes every
cell of the registry. It compares the pin bars, labels and met1 of each built
GDS with the row template (lowtide/layout/template_rules.py) and checks the pin
access of each generated layout (lowtide/layout/pin_access.py). signoff's
drc, abutment and routed checks run the kit's deck sky130A_mr.drc, which has
no rule between hvtp and a pfet gate; lowtide/layout/check_hvtp.py (tested by
tests/test_check_hvtp.py) runs hvtp.3 and hvtp.4, written as the FEOL part of
the kit's sky130A.lydrc writes them, on every pair of cells abutted in
mirrored rows and side by side, and on the routed block, in make test. The inverter and the CPAL buffer have Liberty at tt and ss from
lowtide.views.characterise, and Verilog specify blocks generated from it, which
pass signoff's logic, liberty and rebuilt checks. The chain benches
(benches/chain.sp, chain_oxide_constant.sp and chain_oxide_constant_2.sp) run
in signoff on the extracted buf_1 and buf_2, and each figure below names the
run that made it. The routed block lowtide_shift passes signoff's routed
check (doc/block.rst). Several covering tests below are not built. Each missing or failing part is listed in
signoff/pending under the key given in the last column.

The findings are listed below with their failing case, severity, fix, covering
test and present state.

.. list-table:: Findings R1 to R10
   :header-rows: 1
   :widths: 5 30 7 26 16 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - At power-up phi1 pulses before any valid input, while X and Y are both
       low. P1, P2, N7 and N8 then form a latch on the phase, and the output
       that wins is left near the PMOS threshold (0.80 V at ss) when the phase
       falls. A later 1 loses to a stranded OUTb. With two start-up periods the
       chain gave 1 error at tt and 3 at ss, and the planted fault could not be
       told from a sound circuit.
     - high
     - The chain bench starts from power-up with no initial conditions and
       plays a 12-period alternating flush before the 32-bit pattern. A new
       binding row, chain_recovery, allows at most 12 periods. The logic
       check's ``start`` sets X, Y and both outputs low. A bench case with a
       planted stranded OUTb reports how many periods recovery takes. A
       schematic-level rerun with a 4-period flush gave no errors at tt or ss.
     - Rows chain_errors and chain_recovery of the chain bench at tt and ss.
     - Built. At tt and ss the chain has no error and recovers within 2 and 3
       periods, and within 4 and 3 with a stranded OUTb planted at power-up
       (signoff run in .ci/run at commit 11c18af). The planted fault fails
       chain_errors.
   * - R2
     - The ideal source has its 50% point on its phase, but a CPAL output
       trails its phase by 230 to 420 ps. The first judged stage lagged its
       input by 189 to 196 degrees against the 190 degree limit, while stages
       2 to 4 lay between 179.5 and 180.2 degrees.
     - high
     - An unjudged buf_1 driver stage is placed between the source and the
       four judged stages. The delay of an output behind its phase is
       reported as chain.phase_delay_ps.
     - Rows chain_lag_min and chain_lag_max at tt and ss.
     - Built. The lag is 178.6 to 181.4 degrees at tt and 178.7 to 181.3
       degrees at ss (signoff run in .ci/run at commit 11c18af).
   * - R3
     - While IN and INb rest at 0 V, the bootstrapped X sits across N1 and N2.
       X reached 2.27 V in buf_4 at tt, which gives 2.12 V (buf_2) and 2.41 V
       (buf_4) from gate to drain. The oxide row looked only at N5 and N6,
       which stay at or below 1.69 V.
     - high
     - chain.oxide_max_v takes the largest Vgs, Vgd and Vds of N1 to N6 in
       each judged stage, and the judged stages include all CPAL drives.
       N1 to N4 grow with N5 and N6 (0.84 um in buf_2, 1.68 um in buf_4) to
       keep the bootstrap ratio of buf_1.
     - Row chain_oxide at tt and ss, with buf_2 judged and buf_4 added once it
       is drawn. Cases 1 and 2 of section 2 widen this row.
     - Built for buf_1 and buf_2. The chain bench judges buf_1 on stages 1
       and 3 and buf_2 on stages 2 and 4, and benches/chain_oxide_constant.sp
       and chain_oxide_constant_2.sp settle each drive under a constant 1 and
       a constant 0. chain.oxide_max_v is 1.86 V at tt and 1.65 V at ss
       (signoff run in .ci/run at commit 11c18af). The constant-data rows
       read 2.02 V (buf_1) and 2.07 V (buf_2, N2 under a constant 1) at tt,
       over their 1.95 V, and 1.76 and 1.83 V at ss (case S2 of section 7).
       N1 to N4
       were not grown with N5 and N6: buf_2 keeps its bootstrap ratio with
       MC1 and MC2 2.16 long instead (datasheet, section 9). buf_4 is listed
       as release:cell:lowtide__cpal_buf_4.
   * - R4
     - The PHI arc was indexed by the full 0 to VDD ramp, while Liberty's
       thresholds are 20% and 80%. At index 1.25 ns and 5 fF the planned table
       gave an OUT slew of 0.854 ns where signoff's re-simulation gave
       1.319 ns (54% off), and a delay of 0.473 ns against 0.645 ns.
     - high
     - The PHI index is its 20% to 80% transition, as for the other indices.
       The characteriser drives a straight full ramp of index / 0.6, so the
       reference's 1.25 ns ramp is the index point 0.75 ns.
     - signoff arcs on each CPAL cell, and a unit test of the ramp
       conversion.
     - Built. The ramp conversion is tested in tests/test_measure.py. signoff
       arcs passes 71 of 84 items in the signoff run in .ci/run at commit
       11c18af. Four PHI items of buf_1 differ by 5.2% to 9.6% and seven of
       buf_2 by 5.1% to 8.5%, and two are buf_2's energy sums; all thirteen
       stand in signoff/pending. The buffer's delay depends on how long its
       input was high before PHI rose, 340 to 482 ps at ss and 12 fF
       (tests/cases/ss_history.sp, datasheet section 7).
   * - R5
     - Liberty and Verilog gave OUT = IQ, and OUT stayed at 1 after its phase
       fell. The next stage's enable then stayed high and a gate-level chain
       became transparent, with no latency where T/2 a stage is expected. A
       positive-unate PHI arc also cannot belong to a function without PHI.
     - medium
     - OUT = IQ & PHI and OUTb = IQN & PHI, in Liberty and Verilog alike. The
       Verilog model of lowtide__cpal_buf_1 already has these functions.
     - signoff logic and liberty, and a gate-level simulation of the shift
       register that checks T/2 of latency per CPAL stage.
     - Built. signoff logic and liberty pass on the CPAL cells at tt and
       ss. The latch enable is (IN | INb) & !PHI rather than the planned
       IN | INb, because the extracted cell holds its outputs once PHI has
       risen (datasheet, section 7). tests/test_block.py simulates the
       source and the routed netlist of lowtide_shift with the Verilog
       models and checks every stage in every half period. A stage fed from
       a stage of its own phase, which cannot evaluate in the circuit, is
       still taken by the model, because the input falls 0.27 ns after PHI,
       inside the latch's window; that case is an expected failure of
       tests/test_block.py.
   * - R6
     - lowtide__buf_1 at 4 sites is 4.379 um2, above the locked goal of
       3.7536 um2.
     - medium
     - The target is 3 sites (1.38 um, 3.2844 um2), the footprint of
       lowtide__inv_1 as drawn.
     - Goal lowtide__buf_1.area_um2.
     - Not built. The cell is not drawn. Listed as
       release:cell:lowtide__buf_1 and
       lowtide:goals:lowtide__buf_1.area_um2.
   * - R7
     - The planned CPAL site counts lay below what the diffusion allows. N5 and
       N6 must fold, and buf_1 has ten NMOS gates in three groups that share no
       net. That needs at least 13 sites (14.23 um2 against the 15.0144 um2
       goal).
     - medium
     - The targets are 13, 18 and 28 sites for buf_1, buf_2 and buf_4. buf_1
       must use the contacted gate pitch, because 14 sites (15.3272 um2) would
       exceed its goal. The template finding of section 5 also folds P1 and P2,
       which adds gates to the PMOS row.
     - Goal lowtide__cpal_buf_1.area_um2, and the width that lowtide.layout.build
       prints for each cell.
     - Open. buf_1 is drawn at 29 sites (31.75 um2). At the planned sizes
       the extracted cell lost its evaluation at ss, and N5 and N6 were
       doubled to 1.68 um with the CPL pairs placed beside them to keep X and
       Y short (datasheet, section 5). The capacitors MC1 and MC2 that lower
       the settled peak of X take six more sites (datasheet,
       section 9). Listed as lowtide:goals:lowtide__cpal_buf_1.area_um2.
       buf_2 is drawn at 43 sites (47.08 um2) against the planned 18, with
       N5 and N6 at 3.36 um and MC1 and MC2 2.16 long; the specification
       sets no area goal for it.
   * - R8
     - The CI budget of 36 min on 8 cores becomes 72 min on 2 cores. Loading
       libs.tech/combined took 7.5 s a run, so 1,078 separate runs cost
       135 CPU-minutes (67 min on 2 cores) for characterisation alone.
     - high
     - One ngspice process for each cell, arc and corner sweeps its whole grid
       inside .control (49 points in 20 s instead of 368 s). The budget is
       given for both machines, 23 min on 8 cores and 58 min on 2. .ci/run
       prints the time it took.
     - The CI time printed by .ci/run at each landing.
     - Partly built. One ngspice process serves each cell, arc and corner.
       Characterising both cells at both corners took 56 s on 8 cores
       (make views at commit 5f3dc8a). .ci/run on a clean clone took 118 s
       on 8 cores at commit 37dcdb5, of which characterisation took 61 s. The
       chain bench and the block were not built then. At commit 9ad5727
       .ci/run took 852 s on 8 cores, with characterisation at 162 s, and
       at 50f876c, with the block, 863 s. Until 9ad5727 ngspice ran two
       threads per process, which took characterisation to 1118 s when
       eight workers shared eight cores. At 5aa900f, with the constant-data
       bisection split and the model files of one section loaded, .ci/run
       took 522 s on 8 cores. The 2-core figures are in finding G5.
   * - R9
     - The bench judged 12 bits. A pattern that holds each run of one to four
       equal bits needs at least 20. The longest runs, where an upset lasts longest, were not
       judged.
     - medium
     - All 32 bits of the pattern are judged at the fourth stage.
     - Row chain_errors.
     - Built. All 32 bits are judged at the fourth stage. Listed as
       lowtide:spec:chain_errors for ss.
   * - R10
     - Equation (2) taken for both X and Y in each period doubled the
       reference's figure. Only one of the two nodes charges in a period, and
       only when the data changes.
     - medium
     - chain.energy_eq2_fj counts equation (2) once for each charge of X or Y
       in the pattern, averages it per period and adds equation (3).
     - A unit test of the energy calculation against the expected count for a
       fixed 4-bit pattern.
     - Built. lowtide/benches/adiabatic.py counts each charge of X or Y once, and
       tests/test_adiabatic.py compares it with a hand count on the 4-bit
       pattern 1101 and with the 8 charges of X and 8 of Y that the chain's
       pattern gives. The bench adiabatic prints the equations for each
       drive, and the chain bench each drive's measured energy
       (doc/energy.rst, section 3).

2 Cases from the second review
==============================

A second reading of the plan and the specification raised four more cases.
Their figures are estimates. Cases 1 and 2 and the buffer half of case 3
have been simulated on the extracted buffer at tt. The cases are listed below with their state and the test that
will cover each.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 5 40 10 45

   * - No.
     - Case
     - State
     - Cover
   * - 1
     - Entry cell with D held high. The IN of the entry cell's CPAL stage stays
       at 1.8 V, and N1 keeps charging X below threshold until X settles near
       1.8 V. Each PHI rise then adds the N5 bootstrap, and a 0.5 V boost puts
       2.3 V across N2, whose gate is at 0 V. The oxide row looks only at
       buffers whose inputs pulse.
     - not built yet
     - The mechanism holds for a buffer stage. One extracted buf_1 at tt with
       IN held at 1.8 V (tests/cases/oxide_input_held_high.sp) peaks at
       2.10 V on X in every period, kept as an expected failure in
       tests/test_review_cases.py (run at commit 6dc7e3e). It peaked at
       2.37 V in the same case before MC1 and MC2 were added (commit
       96f2571). The entry cell's description will require
       it to return both internal inputs to ground each period, as a CPAL
       driver does. Its N1 to N6 join
       chain.oxide_max_v in a case that holds D high until X settles. Listed as
       release:cell:lowtide__cpal_entry_1 and
       release:bench:chain_entry_d_high.
   * - 2
     - Oxide growth with long runs of equal bits. Under a constant 1 each IN
       pulse adds a little charge to X below threshold, and X loses only
       picoamps between pulses. X before the boost rises by about 36 mV for
       each factor of e in the run length, about 0.2 V from 4 bits to
       1000 bits (10 us). The 32-bit pattern holds runs of four at most, and a
       stage that reads 1.90 V in the bench can reach about 2.1 V in use.
     - covered
     - A constant 1 through one extracted buf_1 at tt with 3 fF loads showed
       the growth, in a case of tests/test_review_cases.py as run at commit
       a1cfd4c: X peaked at 1.53 V in the first
       period, 1.64 V after 10, 1.74 V after 100 and 1.77 V after 200, within
       the 1.95 V of chain.oxide_max_v. Before MC1 and MC2 it reached 1.98 V
       after 200 periods (commit 6ffc049). The case was dropped at 5aa900f because it measured what
       the benches chain_oxide_constant and chain_oxide_constant_2 judge.
       They find the settled level by bisection, for buf_1 and buf_2, under
       a constant 1 and a constant 0 at tt and ss. Under a constant 1 at tt,
       X of buf_1 settles at 1.38 V before PHI rises and peaks at 1.92 V, and
       N2 sees 2.02 V from gate to drain; X of buf_2 settles at 1.42 V and
       peaks at 1.94 V, and its N2 sees 2.07 V (signoff run in .ci/run at
       commit 11c18af; case S2 of section 7).
   * - 3
     - When the static input may change relative to PHI. With PHI high, D = 1
       and OUT high, D falls. The circuit holds the 1 for this slot (N8 keeps
       OUTb low and P1 keeps OUT high) and strands OUT near the PMOS threshold
       on the falling ramp. The model's latch enable ``IN | INb`` is always
       true for a static D, and the model gives a 0 at once. A change on the
       rising ramp can give either value. The planned Liberty has only PHI
       arcs, and the planned logic vectors move inputs only while PHI is low.
       No check sees the case.
     - not built yet
     - The CPAL buffer's own model now matches its circuit here: its latch
       takes the input only while PHI is low, so an input that moves while PHI
       is high changes nothing in Verilog or Liberty
       (tests/cases/late_input.sp, run by tests/test_review_cases.py). The
       datasheet will require D to be stable from before PHI rises until
       PHI has fallen. Setup to PHI rising and hold to PHI falling will be
       characterised and written into Liberty and Verilog, where signoff arcs
       and liberty judge them. Listed as
       release:cell:lowtide__cpal_entry_1 and
       release:model:entry_setup_hold.
   * - 4
     - Access points under the phase straps. An OUT bar that joins NMOS and
       PMOS drains can cross t1 to t5. If the cell's jumpers of other nets
       cross it on t2 and t3, OpenROAD's pin access, which sees the cell's
       shapes but not the block's special wiring, still reports on-grid
       points on t1, t4 and t5. access.min_ongrid reads 3, although t1 and t5
       lie under the straps and only one point can be used.
     - covered
     - lowtide.block.access reads the routed database of lowtide_shift and counts
       only on-grid points whose via keeps 0.14 um from the phase straps,
       landings and taps and from the met1 of every cell on another net
       (tests/test_access.py, with a planted strap over a pin). On the block
       built at commit 4ffc6af the least pin, entry/A, keeps 2
       points and the utilisation is 83.9%, so the rows access_points and
       block_utilisation pass. The first routed block found a case that this
       review missed: a cut on t2 in the PHI bar's own column lies 0.17 um
       from the phi1 tap's cut. The CPAL buffer now joins its bar through li1
       above t5 (doc/block.rst, section 3).

3 Second round, after the first cells were extracted
====================================================

The second round of findings came from the extracted lowtide__cpal_buf_1 in a
six-cell chain. Each is listed below with what now covers it.

.. list-table:: Findings F1 to F6
   :header-rows: 1
   :widths: 5 40 25 30

   * - No.
     - Finding
     - Covered by
     - State
   * - F1
     - The energy drawn from the phase, written as internal power of pin PHI,
       would fail signoff's energy comparison by far more than its factor of
       1.35 and count the load's charge twice in a power tool.
     - signoff liberty and arcs on the CPAL buffer, and chain.energy_fj of
       the chain bench.
     - Built. Liberty keeps the supply energy. The datasheet gives the phase
       energy from the chain bench and says that Liberty-based power analysis
       does not cover the phase nets (datasheet, sections 6 and 8).
   * - F2
     - Capacitance on X and Y lowers the settled peak at tt and also the
       bootstrap at ss.
     - The design study on the extracted chain, and rows chain_low,
       chain_swing, chain_oxide and chain_oxide_constant at tt and ss.
     - Built. The sweep of the capacitance of X and Y on the extracted chain
       (datasheet, section 9) shows a window for every row but chain_low
       with nfet_01v8_lvt N5 and N6, and none with nfet_01v8. MC1 and MC2,
       0.81 long in buf_1, give X 2.83 fF of gate with the other gates on it
       (bench adiabatic, signoff run in .ci/run at commit 11c18af). chain_low, which rises with the capacitance,
       stands in signoff/pending. For buf_2, MC1 and MC2 were tried 1.08,
       1.62 and 2.16 long: chain_oxide_constant read 2.09, 1.99 and 1.92 V
       at tt in the runs that the datasheet's section 9 names, with the
       bisection of that time, which read about 0.1 V low (case S2), and at 2.16 the chain with buf_2 on stages 2 and 4 keeps every
       bit at ss with a swing of 97.5% (datasheet, section 9).
   * - F3
     - Routed neighbours that rise with one phase can lift the floating rails
       of the other phase's stages.
     - A coupling sweep on the chain bench and the block's coupling row.
     - Built, and failing. The chain bench's parameter couple puts a
       capacitor from the third judged stage's INb (a buf_1, the drive that a
       lifted input upsets first) to phi1. At ss chain_low rises from 10.84%
       without it to 12.58% at 1.5 fF and 13.00% at 1.75 fF, 2 points at
       about 1.66 fF, and the fourth stage loses bits at 8 fF but none at
       6 fF (signoff sim of the chain at ss on the tree committed as
       5aa900f). Half of 1.66 fF, 0.83 fF, is the budget of the row
       block_coupling (finding G3). Magic's extraction of the routed block
       gives 1.90 fF outside the cells on q15b, 1.88 fF of it to the phi2
       strap, and every phi1 OUTb rail is above the budget (doc/block.rst,
       section 6). The row stands in signoff/pending.
   * - F4
     - The constant-data bisection, run as separate processes, would load the
       models hundreds of times and break the 2-core budget.
     - benches/chain_oxide_constant.sp and chain_oxide_constant_2.sp, whose
       bisection runs inside one ngspice process for each drive, value and
       corner, and the CI time of .ci/run.
     - Built. The fault entry runs only the chain bench. The model files of
       the corner's section load in about 0.4 s (timed while commit 5aa900f
       was prepared), so eight runs a signoff run
       cost little, and on 8 cores the eight runs took 83 s side by side
       (signoff sim of both benches on the tree committed as 5aa900f),
       against 355 to 367 s a corner for one run that held both drives and
       both values (clean clone of commit a1cfd4c, finding G5).
   * - F5
     - Found in the re-design of 20 December 2026. The lvtn over N5 and N6
       of the buffer reaches the cell's lower edge, so that it meets the lvtn
       of a CPAL cell in the mirrored row. Where two such regions miss each
       other by less than 0.38 um, lvtn.2 fails: two buffers 4 sites apart
       leave 0.04 um, and lowtide__cpal_buf_2, drawn on the branch buf2,
       failed lvtn.2 and lvtn.1a against buf_1 in signoff's abutment check.
     - The block's placement and signoff's routed check.
     - Built. Every NMOS of the buffer is now nfet_01v8_lvt under one lvtn
       band across the cell, which merges with the band of any CPAL cell it
       overlaps and keeps a site from the others; signoff's abutment check
       passes, with buf_1 and buf_2 drawn on one band, and so does signoff's
       routed check on lowtide_shift, where both drives sit in mirrored
       rows. Two CPAL cells in mirrored rows that meet only at a corner
       have not been run on their own.
   * - F6
     - Found by the sizing study. Every CPAL cell carries lvtn over its full
       width from the VGND rail. Where a CPAL cell ends at the x at which
       another begins in the mirrored row that shares the rail, their lvtn
       bands touch corner to corner, and lvtn.1a and lvtn.2 fail. signoff's
       abutment check met it with today's buf_2 drawn under buf_1's name and
       with five of the study's sizes; the present two drives pass it, and
       so does the routed block, but a placement can make the case.
     - signoff's abutment check on cells drawn at the study's sizes (runs
       of 20 December 2026 in a worktree of the tree committed as 22d233e).
     - Open. A square of 0.42 left free at each lower corner of the band was
       tried and failed lvtn.1a in signoff's abutment check, where two bands
       in mirrored rows overlapped by 0.08 along the rail at an offset of two
       sites. The site (0.46) is less than twice lvtn.2's 0.38, so no notch
       of the band's ends keeps every offset clean; a placement rule for CPAL
       cells in mirrored rows, or an lvtn scheme that does not reach the
       rail, is needed.

4 Third round of findings
=========================

A review of the routed block and the second drive raised six more findings,
G1 to G6. G3 to G5 are met by the coupling check, the tests and the CI
layout below. G2 (the entry cell's size) and G6 (the flip-flop's clock
energy) belong to the entry cell and the energy study, which are not built yet
and stand in signoff/pending.

.. list-table:: Third-round findings
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - G1
     - The clamps were sized with buf_1 downstream, while a larger cell
       downstream raises the lift: buf_2 after buf_1 took chain_low from 8.8%
       to 10.6% at tt.
     - high
     - Each drive's N7 and N8 are sized against the largest cell it may
       drive, and the datasheet states the drive-order rule.
     - The sizing study (datasheet, section 9). In the chain the buf_1
       stages, which drive buf_2, carry the highest inactive level: 10.8%
       against 9.3% for the buf_2 stages at ss today, and 7.9% against 5.4%
       with N5 and N6 in eight fingers, N7 and N8 in three and P1 and P2 in
       two. No variant of the study keeps chain_low within 5% at ss without
       breaking the oxide rows, so the sizes stay and chain_low stands in
       signoff/pending. The rule that a CPAL cell drives at most the next
       drive up is in the datasheet's section 8.
   * - G3
     - The coupling budget, taken where chain_errors or chain_low fails, was
       zero, because chain_low fails without any capacitor. A flat extraction
       counts each cell's own couplings again, and a wrongly set-up
       extraction can read 21 fF for a coupling of 0.41 fF (both figures from
       the design review of the plan, finding G3) and still pass a
       check that some coupling exists.
     - high
     - The budget is half the coupling at which chain_errors fails or
       chain_low rises 2 points at ss, with buf_1 as the victim. Only the
       coupling outside the cells counts, and the extraction is checked
       first.
     - The row block_coupling (0.83 fF) and tests/test_coupling.py: an
       extraction with no rail-to-rail coupling, a wrong device count and an
       in-cell IN-to-OUT coupling just past 20% fail, and a rail just past
       the budget reads over it. Built, and the row fails at 1.90 fF
       (finding F3).
   * - G4
     - A test that reads signoff's report finds none in CI, because pytest
       runs before signoff run, and on a working tree it reads another
       build's.
     - medium
     - No test reads signoff's report or re-runs a bench. Post steps are
       tested on small cases under tests/cases/.
     - tests/test_hdchain.py (the post step lowtide.benches.hdchain on
       tests/cases/hdchain_outputs.dat and hdchain_log.txt),
       tests/test_chain.py (lowtide.benches.chain on synthetic waveforms) and the
       cross-checks of tests/test_adiabatic.py, which run their own ngspice
       decks through lowtide.views.ngspice. No test under tests/ names
       build/signoff. pytest took 55.6 s on 8 cores on the tree committed as
       5aa900f.
   * - G5
     - signoff's time is set by its longest serial job, the constant-data
       bisection (355 to 367 s a corner), not by the core count, and the
       2-core run took 1659 s (clean clones of commit a1cfd4c, from the design
       review of the plan, finding G5).
     - high
     - The bisection is split into a bench per drive and a run per value,
       listed first, and ngspice loads only the corner's section of the
       models.
     - The CI time of .ci/run on 8 cores and under taskset -c 0,1, quoted in
       each closing note. On clean clones, .ci/run took 522 s on 8 cores at
       commit 5aa900f and 1038 s under taskset -c 0,1 at commit 1dbf95f,
       which changed no bench (59 s for the environment, layout and
       extraction, 359 s for characterisation, 36 s for the block, 53 s for
       pytest and 531 s for signoff run, whose spec check took 468 s). The
       10 MHz chain scales its time step with the period (200 ps at 100 ns)
       and was checked once against a 20 ps step: 8.80 against 8.81 fJ and
       4.87% against 4.79% for chain_low at tt (datasheet, section 9).

5 Template finding
==================

The lowtide plan bounded an NMOS finger at 0.71 um, from difftap.9 to the
n-well at y = 1.19 um and half of difftap.3 (0.135 um) to the mirrored row.
signoff's abutment check on the first inverter showed that the gate, not the
diffusion, sets the keep-out at the row edge. A gate needs its poly.8 end cap
(0.13 um) beyond the diffusion and half of poly.2 (0.105 um) to the gate of the
mirrored row, which places diffusion at least 0.235 um from the edge. The
device bounds as built are given below, in um from the lower cell edge.

.. list-table:: Device bounds as built
   :header-rows: 1
   :widths: 16 28 28 28

   * - Device row
     - Lower edge
     - Upper edge
     - Largest finger
   * - NMOS
     - 0.235
     - 0.85 (0.81 under a gate contact)
     - 0.615
   * - PMOS
     - 1.37 (1.405 under a gate contact)
     - 2.145
     - 0.775
   * - PMOS outside hvtp
     - 1.37 (1.405 under a gate contact)
     - 2.01, and 0.18 from the cell sides
     - 0.64

The largest NMOS finger falls from the planned 0.71 um to 0.615 um. N5 and N6
of buf_1 already had two fingers in the plan, and at 1.68 um they now take
four. P1 and P2 at 0.42 um fit one finger. Gate contacts of static cells sit at y = 1.085 um between the
device rows.
The bounds are held in lowtide/layout/template.py. signoff's drc check covers them in
each drawn cell, and its abutment check in each pair and flip of cells, but
for the bound of a pfet outside hvtp: a static cell in the mirrored row
covers its n-well with hvtp to 0.19 past the shared edge, and hvtp.4 keeps a
gate outside hvtp 0.18 from it, a rule that the deck signoff runs does not
carry. The template check holds that bound in each cell
(tests/cases/template/cases.py, cases pfet_*), and lowtide.layout.check_hvtp
runs the rule on the abutted cells and the routed block (S3 below).

6 Repairs after the first cells
===============================

A reading of the code, tests, documents and pending list at commit 62ca4fc
found checks that could not fail, two readers for one format, lists kept in
several places, and claims that no committed case reproduced. Each finding is
listed below with the test that now covers it.

.. list-table:: Repairs after the first cells
   :header-rows: 1
   :widths: 5 45 50

   * - No.
     - Finding
     - Covered by
   * - A1
     - The seven ss arcs rows of the CPAL buffer said 'tool:', although the
       difference comes from the buffer's own dependence on the input's
       history at ss.
     - tests/cases/ss_history.sp, run by
       tests/test_review_cases.py::test_ss_delay_depends_on_input_history.
       The rows in signoff/pending give the table's and the replay's figures
       without 'tool:'.
   * - A2
     - Second decks re-simulated arc delays, slews and pin capacitance, which
       signoff's arcs check already re-simulates, and tests/test_build.py
       checked LEF facts that signoff's lef check judges.
     - Removed. tests/test_characterise.py keeps the measurement and
       bad-input tests of the characteriser.
   * - A3
     - The second-review expected failures counted any failure as expected,
       a missing netlist or a broken deck included.
     - tests/test_review_cases.py runs each deck outside the expected failure
       and raises on a failed run or a missing figure
       (test_missing_figure_is_an_error, test_ngspice_failure_is_an_error).
       Only the comparison with 1.95 V is an expected failure.
   * - A4
     - A leakage file with only its header gave 0 nW, and an unknown source
       was taken at 0 V.
     - tests/test_characterise.py::test_bad_state_file_is_named.
   * - A5
     - Two SPICE subcircuit readers ignored '+' continuation lines.
     - lowtide/views/spice.py, tested by tests/test_spice.py and
       tests/test_characterise.py::test_extracted_ports_read_across_continuation.
   * - A6
     - tests/test_specify.py skipped without iverilog or a characterised
       Liberty.
     - Both now fail (tests/test_specify.py::test_generated_models_compile,
       test_characterised_liberty_reads), and .ci/run installs iverilog
       where it is missing.
   * - A7
     - tests/test_build.py compared the laygo2 path with itself when laygo2
       was absent, and the grids were never used.
     - The static cells are placed and routed on laygo2 grids
       (lowtide/layout/technology.py). tests/test_layout.py compares both paths,
       shows that the comparison catches a moved grid line, and fails when
       CI lacks laygo2.
   * - A8
     - The template check passed a cell whose signal labels were all missing,
       and the Makefile checked whatever GDS was in build/.
     - tests/test_check_template.py::test_main_labels_missing,
       test_main_logic_cell_without_pins and test_main_missing_gds. The check
       takes the registry.
   * - A9
     - A crossing could be returned before its start time, an unused pick
       raised the wrong error, and corner names rounded.
     - tests/test_measure.py::test_crossing_inside_segment_before_start_is_skipped
       and tests/test_liberty.py::test_corner_label_never_rounds. The unused
       pick is deleted.
   * - A10
     - pyproject.toml allowed numpy 1.24 while the measurements need numpy 2.
     - The floor is numpy 2.0.
   * - A11
     - The cell list was kept in six places and the corners in two.
     - The registry in lowtide/cells, tested against signoff/lowtide.toml by
       tests/test_registry.py. The characteriser and the specify step read
       the corners from signoff/lowtide.limits.toml.
   * - A12
     - lowtide/views/specify.py carried its own Liberty reader, and the template
       check its own LEF reader.
     - specify reads Liberty with the liberty-parser package. Pin access runs
       on the layout object (lowtide/layout/pin_access.py).
   * - A13
     - Rule values were kept twice.
     - lowtide/layout/tech.py alone holds m1.2 and the mcon enclosures.
   * - A14
     - The datasheet described the buffer at 16 fF and 32 fF, and the late
       input claim disagreed with its test.
     - The load sentence is removed. The late-input figure is the one
       measured by tests/cases/late_input.sp, whose test holds 0.2 V. It was
       0.19 V before commit 6ffc049, and is 0.31 V with nfet_01v8_lvt NMOS
       (tests/test_review_cases.py at commit 6dc7e3e), so the test is now an
       expected failure.

7 Cases filed on the built library
==================================

.. list-table:: Cases filed on the built library
   :header-rows: 1
   :widths: 5 50 45

   * - No.
     - Case
     - Covered by, and state
   * - S1
     - At ss with 1.6 V and 25 C, 6 fF per output and 0.83 fF coupling, the
       chain loses 3 bits and swings 3.4%.
     - Rows chain_errors_loaded and chain_swing_loaded at 25 and 100 C;
       unmet, in signoff/pending.
   * - S2
     - The constant-data bisection stopped about 0.1 V below the level at
       which X settles; at that level N2 sees 2.02 V (buf_1) and 2.07 V
       (buf_2) at tt.
     - Rows chain_oxide_constant and chain_oxide_constant_2 with the
       settled-level check; unmet, in signoff/pending.
   * - S3
     - hvtp.4 of the kit's sky130A.lydrc failed where a static cell stood in
       the mirrored row over P1 or P2 of either CPAL drive: its hvtp came
       within 0.045 of their gates, in the abutment sample of signoff and
       in three places of the routed block.
     - P1 and P2 end at y = 2.01 (section 5). The template check's pfet_*
       cases, and lowtide.layout.check_hvtp in make test with
       tests/test_check_hvtp.py, whose array case fails at 2.015 and at the
       former 2.145; met.
