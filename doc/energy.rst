======================
lowtide energy figures
======================

1 Kit inverter chain
====================

The energy of the CPAL chain is set beside a chain of six
sky130_fd_sc_hd__inv_1 in benches/hdchain.sp. The source plays the CPAL
chain's stimulus one bit a period at 100 MHz, first the alternating flush of
12 periods and then the 32-bit pattern of lowtide.pattern, and each output
carries 2 fF. The first inverter is the driver and the sixth the load. The
four stages between them are fed from a supply of their own, and
hdchain.energy_fj is the energy drawn from it over the 32 pattern periods,
divided by four stages and 32 periods.

The deck names the kit cell, and signoff supplies it as it supplies the
library's own cells, extracted by Magic from the kit's layout with its wire
capacitance. The kit's SPICE netlist (libs.ref/sky130_fd_sc_hd/spice), which
has no parasitics and no diffusion areas, gives lower figures. The table
gives both, with a count of C VDD^2 per output rise as a check.

.. table:: hdchain.energy_fj per stage and period, from signoff sim signoff/lowtide.toml chain hdchain at commit be1c534

   +--------+----------+-----------+----------------+----------------+-------------+
   | Corner | VDD (V)  | Temp (C)  | Extracted kit  | Kit SPICE      | Count       |
   |        |          |           | cell (fJ)      | netlist (fJ)   | C VDD^2 (fJ)|
   +========+==========+===========+================+================+=============+
   | tt     | 1.80     | 25        | 5.06           | 4.04           | 4.67        |
   +--------+----------+-----------+----------------+----------------+-------------+
   | ss     | 1.60     | 100       | 4.04           | 3.19           | 3.76        |
   +--------+----------+-----------+----------------+----------------+-------------+

The kit SPICE column is from `signoff sim signoff/lowtide.toml hdchain
--corner CORNER --schematic` at the same commit. The count takes the 32 output
rises of the four measured stages in 128 stage periods, each drawing
C VDD^2 from the supply, with C the sum of the extracted output net, the next
stage's input net and the 2 fF load (5.77 fF at tt, 5.87 fF at ss). It leaves
out the short-circuit current and the Miller charge between A and Y, and lies
7 to 8% below the bench at both corners. tests/test_hdchain.py repeats the
bench at tt in ngspice and holds it within 20% of the count.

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

lowtide.adiabatic takes their inputs from the extracted netlist of a CPAL cell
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
chain.energy_eq2_fj is their sum per stage and period. The figures for the
extracted lowtide__cpal_buf_1 are given below.

.. table:: lowtide__cpal_buf_1 with nfet_01v8_lvt NMOS and MC1 and MC2, from python -m lowtide.adiabatic --inputs at each corner on 20 December 2026

   +-------------------------+---------+---------+
   | Figure                  | tt      | ss      |
   +=========================+=========+=========+
   | C_G (fF)                | 2.10    | 2.10    |
   +-------------------------+---------+---------+
   | C_D1, C_D2 (fF)         | 0.22    | 0.24    |
   +-------------------------+---------+---------+
   | C_W (fF)                | 1.51    | 1.51    |
   +-------------------------+---------+---------+
   | gate of MC1 (fF)        | 2.83    | 2.83    |
   +-------------------------+---------+---------+
   | V_TN (V)                | 0.704   | 0.711   |
   +-------------------------+---------+---------+
   | dV, equation (1) (mV)   | 549     | 485     |
   +-------------------------+---------+---------+
   | C_X (fF)                | 7.95    | 7.97    |
   +-------------------------+---------+---------+
   | E_X, equation (2) (fJ)  | 10.9    | 8.18    |
   +-------------------------+---------+---------+
   | C_L of OUT (fF)         | 13.10   | 13.33   |
   +-------------------------+---------+---------+
   | R of OUT (kohm)         | 13.6    | 24.3    |
   +-------------------------+---------+---------+
   | E_output, equation (3)  | 12.1    | 17.7    |
   | for OUT (fJ)            |         |         |
   +-------------------------+---------+---------+
   | chain.energy_eq2_fj     | 17.3    | 21.45   |
   +-------------------------+---------+---------+

The gate of MC1 counts with C_W in equation (1), and C_X includes it. At the ramp current the drop across the OUT gate reaches
0.66 V at tt and 0.89 V at ss. On the buffer before the re-design (variant A
of the datasheet's section 9, commit 05118f8) it reached 1.04 V at tt and
1.34 V at ss near the foot of the falling ramp, and the rest of this
paragraph and the next describe that buffer. There the gate of N5 has come
back towards VDD - V_TN and N5 hardly conducts, so P1 alone returns the charge
and OUT stays about one PMOS threshold above its phase. On the rising ramp the
drop peaks at 0.56 V at tt and 0.77 V at ss. R is therefore taken at the load
current and not as a small-signal resistance.

tests/test_adiabatic.py checks the inputs at tt against second simulations.
The gate ramped by one trapezoid of the phase into C_L loses 20.6 fJ, against
19.6 fJ from equation (3). The small-signal capacitance of X with the cell held
where the bootstrap starts is 4.05 fF, against 4.62 fF for the sum of C_G,
C_D1, C_D2, C_W and N5's overlap, mostly because N5 is only just on there and
its gate capacitance stays below W L C_OX. One
input pulse leaves X 0.758 V below VDD, 17% less than V_TN, because X goes on
charging in weak inversion during the 2.5 ns pulse.

3 Equations beside the chain
============================

The chain bench prints its measured figures beside equations (1) to (3) for
the extracted lowtide__cpal_buf_1, with 2 fF on each output at 100 MHz. The
table below is from the signoff run of 20 December 2026.

.. table:: Measured and calculated chain figures per judged stage and period

   +-------------------------------+---------+---------+
   | Figure                        | tt      | ss      |
   +===============================+=========+=========+
   | chain.boost_mv (measured)     | 471     | 381     |
   +-------------------------------+---------+---------+
   | chain.boost_eq1_mv            | 549     | 485     |
   +-------------------------------+---------+---------+
   | chain.energy_fj (measured)    | 14.8    | 17.3    |
   +-------------------------------+---------+---------+
   | chain.energy_eq2_fj           | 17.3    | 21.45   |
   +-------------------------------+---------+---------+
   | hdchain.energy_fj             | 5.06    | 4.04    |
   +-------------------------------+---------+---------+

At tt the chain draws 2.9 times the energy of the kit inverter chain. The
equations give 17% more than the bench at tt and 24% more at ss, and
equation (3) alone accounts for 12.1 fJ of their 17.3 fJ at tt. Equation (1)
gives 17% more than the measured boost at tt and 27% more at ss, and it
leaves out X's wiring towards PHI and OUT. Before the re-design the chain
drew 16.9 fJ at tt and lost 16 of 32 bits at ss (commit be1c534).

4 Not yet run
=============

The study from 10 MHz to 200 MHz and over the three CPAL drives is not
written (release:study:energy in signoff/pending).
