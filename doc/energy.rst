======================
lowtide energy figures
======================

1 Kit inverter chain
====================

The energy of the CPAL chain is set beside a chain of six
sky130_fd_sc_hd__inv_1 in benches/hdchain.sp. The source plays the CPAL
chain's stimulus one bit a period at 100 MHz, first the alternating flush of
12 periods and then the 32-bit pattern of lowtide.benches.pattern, and each output
carries 2 fF. The first inverter is the driver and the sixth the load. The
four stages between them are fed from a supply of their own, and
hdchain.energy_fj is the energy drawn from it over the 32 pattern periods,
divided by four stages and 32 periods.

The deck names the kit cell, and signoff supplies it as it supplies the
library's own cells, extracted by Magic from the kit's layout with its wire
capacitance. The kit's SPICE netlist (libs.ref/sky130_fd_sc_hd/spice), which
has no parasitics and no diffusion areas, gives lower figures. The table
gives both, with a count of C VDD^2 per output rise as a check.

.. table:: hdchain per stage and period at 100 MHz, signoff run in .ci/run at commit 5aa900f and, for the kit SPICE column, signoff sim at commit be1c534

   +--------+----------+-----------+----------------+----------------+-------------+--------+
   | Corner | VDD (V)  | Temp (C)  | Extracted kit  | Kit SPICE      | Count       | Ratio  |
   |        |          |           | cell (fJ)      | netlist (fJ)   | C VDD^2 (fJ)|        |
   +========+==========+===========+================+================+=============+========+
   | tt     | 1.80     | 25        | 5.06           | 4.04           | 5.03        | 1.007  |
   +--------+----------+-----------+----------------+----------------+-------------+--------+
   | ss     | 1.60     | 100       | 4.04           | 3.19           | 4.03        | 1.004  |
   +--------+----------+-----------+----------------+----------------+-------------+--------+

The extracted, count and ratio columns are from the signoff run in .ci/run at
commit 5aa900f (hdchain.energy_fj, hdchain.counted_fj and
hdchain.energy_over_count). The kit SPICE column is from `signoff sim
signoff/lowtide.toml hdchain --corner CORNER --schematic` at commit be1c534.
The count is the bench's post step (lowtide.benches.hdchain). It reads the four
measured outputs from the run's waveforms and finds 32 rises in 128 stage
periods. Each rise draws C VDD^2 from the supply, with C the sum of the
extracted output net, the next stage's input net and the 2 fF load (6.21 fF at
tt and 6.29 fF at ss in the run at 5aa900f, hdchain.c_stage_ff, with gate and diffusion capacitance from the kit's models
at the corner). It leaves out the short-circuit current and the Miller charge
between A and Y. signoff takes no binding row on a bench of kit cells alone,
so the ratio is a reported row, hd_chain_count.

2 Equations of the reference
============================

Hu, Xu and Xia, "Low-Power Adiabatic Sequential Circuits with Complementary
Pass-Transistor Logic", Section II, gives the bootstrap of the floating node X
in equation (1), the loss of each charge of X or Y in equation (2) and the
adiabatic loss of an output over a rise and a fall of its phase in equation
(3).

.. code-block:: text

   (1)  dV       = C_G / (C_D1 + C_D2 + C_W + C_G) * VDD
   (2)  E_X      = C_X (VDD - V_TN) V_TN + 1/2 C_X (VDD - V_TN)^2
   (3)  E_output = 2 (R C_L / T) C_L VDD^2

lowtide.benches.adiabatic takes their inputs from the extracted netlist of a CPAL cell
and from the device models at the corner, in two ngspice runs. The inputs are
obtained as listed below.

.. list-table:: Inputs of the equations
   :header-rows: 1
   :widths: 18 82

   * - Input
     - How it is obtained
   * - C_G
     - W L C_OX of the load driver on X (N5, four fingers of 0.42 by 0.15 um),
       with C_OX = EPSROX e0 / TOXE of nfet_01v8 at the corner
   * - C_D1, C_D2
     - junction capacitance of the diffusion of N1 and of N2 on X, from
       ngspice at X = VDD - V_TN, plus their gate overlap (CGDO or CGSO times W)
   * - C_W
     - every extracted wire capacitance from X to another net
   * - V_TN
     - threshold that ngspice gives for N1 connected as a diode from VDD,
       with its source at VDD - V_TN and its body at ground, found by
       fixed-point steps, because X charges through N1 as a source follower
   * - C_X
     - C_D1 and C_D2 averaged between 0 V and VDD - V_TN, with C_G, the gate
       overlap of N5 and C_W
   * - C_L
     - the output net, the next stage's input net and the 2 fF load, with
       gates at W L C_OX plus overlap and diffusions averaged between 0 V and
       VDD
   * - T
     - the ramp of the phase, one eighth of the 10 ns period (1.25 ns)
   * - R
     - the mean drop across the transmission gate over the ramp, rising and
       falling, while it carries the load current C_L VDD / T at DC in
       ngspice, divided by that current. The NMOS gate follows the phase as
       equation (1) gives, from VDD - V_TN, and the PMOS gate is held at
       ground by the other output's clamp

Equation (2) is counted once for each charge of X or Y, because only one of
them charges in a period, and only when the data changes (finding R10). After
the flush's last 0 the pattern charges X eight times and Y eight times in 32
periods. Equation (3) is counted once a period for the output that is active.
adiabatic.energy_eq2_buf_1_fj and energy_eq2_buf_2_fj are their sum per stage and period. The figures for the
two drives are given below, from the bench adiabatic, which signoff runs
once a corner (signoff run in .ci/run at commit 11c18af). Each drive is taken
in a chain of its own kind, so C_L holds the drive's own input net.

.. table:: Equations (1) to (3) for lowtide__cpal_buf_1 and lowtide__cpal_buf_2

   +-------------------------+---------+---------+---------+---------+
   | Figure                  | buf_1   | buf_1   | buf_2   | buf_2   |
   |                         | tt      | ss      | tt      | ss      |
   +=========================+=========+=========+=========+=========+
   | C_G (fF)                | 2.10    | 2.10    | 4.20    | 4.20    |
   +-------------------------+---------+---------+---------+---------+
   | C_D1, C_D2 (fF)         | 0.22    | 0.24    | 0.22    | 0.24    |
   +-------------------------+---------+---------+---------+---------+
   | C_W (fF)                | 1.51    | 1.51    | 2.37    | 2.37    |
   +-------------------------+---------+---------+---------+---------+
   | gate of MC1 and other   | 2.83    | 2.83    | 7.55    | 7.55    |
   | gates on X (fF)         |         |         |         |         |
   +-------------------------+---------+---------+---------+---------+
   | V_TN (V)                | 0.704   | 0.711   | 0.704   | 0.711   |
   +-------------------------+---------+---------+---------+---------+
   | dV, equation (1) (mV)   | 549     | 485     | 519     | 460     |
   +-------------------------+---------+---------+---------+---------+
   | C_X (fF)                | 7.95    | 7.97    | 16.4    | 16.4    |
   +-------------------------+---------+---------+---------+---------+
   | E_X, equation (2) (fJ)  | 10.9    | 8.18    | 22.5    | 16.9    |
   +-------------------------+---------+---------+---------+---------+
   | C_L of OUT (fF)         | 13.2    | 13.5    | 16.5    | 16.8    |
   +-------------------------+---------+---------+---------+---------+
   | R of OUT (kohm)         | 13.6    | 24.2    | 11.7    | 20.3    |
   +-------------------------+---------+---------+---------+---------+
   | E_output, equation (3)  | 12.3    | 18.0    | 16.5    | 23.4    |
   | for OUT (fJ)            |         |         |         |         |
   +-------------------------+---------+---------+---------+---------+
   | energy_eq2 per period   | 17.5    | 21.7    | 27.2    | 31.2    |
   | (fJ)                    |         |         |         |         |
   +-------------------------+---------+---------+---------+---------+

The gates of MC1 and of the next stage's devices on X count with C_W in
equation (1), and C_X includes them. At the ramp current the drop across the
OUT gate of buf_1 reaches 0.67 V at tt and 0.90 V at ss (drop_max_buf_1_v of
the same run). On the buffer before
the re-design (variant A of the datasheet's section 9, commit 05118f8) it
reached 1.04 V at tt and 1.34 V at ss near the foot of the falling ramp, and
the rest of this paragraph describes that buffer. There the gate of N5 had
come back towards VDD - V_TN and N5 hardly conducted, so P1 alone returned the
charge and OUT stayed about one PMOS threshold above its phase. On the rising
ramp the drop peaked at 0.56 V at tt and 0.77 V at ss. R is therefore taken at
the load current and not as a small-signal resistance.

tests/test_adiabatic.py checks the inputs of buf_1 at tt against second
simulations, each run through lowtide.views.ngspice. The gate ramped by one
trapezoid of the phase into C_L loses 13.9 fJ, against 12.2 fJ from equation
(3), 12% apart. The small-signal capacitance of X with the cell held where the
bootstrap starts is 6.47 fF, against 5.05 fF for the sum of C_G, C_D1, C_D2,
C_W and N5's overlap. The sum leaves out the gate of MC1, which the AC
analysis sees in part, and the test allows 25%. One input pulse leaves X
0.664 V below VDD, 6% less than V_TN, because X goes on charging in weak
inversion during the 2.5 ns pulse. These figures are from the tests' decks
run at commit 5aa900f, on the cells before P1 and P2 moved below y = 2.01
(datasheet, section 5); the tests pass on the present cells (.ci/run at
commit 11c18af).

3 Equations beside the chain
============================

The chain bench prints the energy drawn by each drive's judged stages, and
the bench adiabatic prints each drive's equations. The table below sets them
side by side, with 2 fF on each output at 100 MHz, from the signoff run in
.ci/run at commit 11c18af. In the chain buf_1 drives buf_2 and buf_2 drives
buf_1, while the equations take each drive in a chain of its own kind.

.. table:: Measured and calculated figures per stage and period

   +-------------------------------------+---------+---------+
   | Figure                              | tt      | ss      |
   +=====================================+=========+=========+
   | chain.boost_mv (measured, buf_1)    | 471     | 380     |
   +-------------------------------------+---------+---------+
   | adiabatic.boost_eq1_buf_1_mv        | 549     | 485     |
   +-------------------------------------+---------+---------+
   | chain.energy_buf_1_fj (measured)    | 21.8    | 22.8    |
   +-------------------------------------+---------+---------+
   | adiabatic.energy_eq2_buf_1_fj       | 17.5    | 21.7    |
   +-------------------------------------+---------+---------+
   | chain.energy_buf_2_fj (measured)    | 16.1    | 19.6    |
   +-------------------------------------+---------+---------+
   | adiabatic.energy_eq2_buf_2_fj       | 27.2    | 31.2    |
   +-------------------------------------+---------+---------+
   | chain.energy_fj (mean of four)      | 19.0    | 21.2    |
   +-------------------------------------+---------+---------+
   | hdchain.energy_fj                   | 5.06    | 4.04    |
   +-------------------------------------+---------+---------+

A buf_1 stage draws more than a buf_2 stage in the chain, because it drives
buf_2's larger input. The equations give 20% less than the bench for buf_1 at
tt and 5% less at ss, because they take buf_1's own input as the load, and
69% and 59% more for buf_2, whose load in the chain is buf_1. Equation (1)
gives 17% more than the measured boost at tt and 28% more at ss, and it
leaves out X's wiring towards PHI and OUT. The chain's mean is 3.7 times the
kit inverter chain at tt and 5.2 times at ss. The locked rows chain_boost_eq1
and chain_energy_eq2 name the chain bench, which no longer prints them, so
signoff notes them as not measured; their figures are those of the bench
adiabatic above.

4 Not yet run
=============

The study from 10 MHz to 200 MHz and over the three CPAL drives is not
written (release:study:energy in signoff/pending).
