=================
lowtide datasheet
=================

1 The library
=============

lowtide is a standard-cell library for SKY130 whose central cell is the
two-phase complementary pass-transistor adiabatic logic (CPAL) buffer of Hu,
Xu and Xia, "Low-Power Adiabatic Sequential Circuits with Complementary
Pass-Transistor Logic", Section II. The buffer keeps the structure of the
reference. Four NMOS devices evaluate the dual-rail input in complementary
pass-transistor logic, and a cross-coupled pair of transmission gates drives
the outputs from the cell's power-clock (PHI), to which their charge returns on
the falling ramp. The devices are re-sized for the sky130_fd_pr 1.8 V
transistors at a gate length of 0.15 um. The static cells use nfet_01v8 and
pfet_01v8_hvt, as the kit's own cells do. The CPAL buffer uses
nfet_01v8_lvt for all its NMOS and pfet_01v8 for P1 and P2, for the reasons
given in section 9. Cascaded CPAL stages run on two non-overlapping trapezoidal
phases, phi1 and phi2, and each stage lags its input by half a period. The
static cells that a CPAL block needs around it, such as the tap, the filler and
the inverter, share the same row.

2 Row template
==============

The cells are drawn on a 7-track row of 2.38 um, one met1 track lower than the
kit's 2.72 um unithd row. The template is given below. Coordinates are in um,
cell-local, with the origin at the lower left corner of an unflipped cell.

.. list-table:: Row template
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Site
     - lowtide7t, 0.46 by 2.38, CLASS CORE, SYMMETRY Y
   * - Horizontal tracks
     - met1 t0 to t6 at y = 0.17 + 0.34 k
   * - Vertical tracks
     - li1 and met2 at x = 0.23 + 0.46 k
   * - VGND rail
     - met1 from y = -0.24 to 0.24 over the full width, li1 from -0.085 to
       0.085 beneath it
   * - VPWR rail
     - met1 from y = 2.14 to 2.62 over the full width, li1 from 2.295 to
       2.465 beneath it
   * - phi1 track
     - t1 (y = 0.51)
   * - phi2 track
     - t5 (y = 1.87)
   * - Signal access tracks
     - t2, t3 and t4 (y = 0.85, 1.19 and 1.53)
   * - Pin layer
     - li1, one vertical bar 0.17 wide per pin, centred on a vertical track
   * - Landing
     - 0.17 square for an mcon, centred on a track crossing
   * - Phase strap
     - 0.14 wide, centred on t1 or t5, widened to 0.23 over a PHI landing
   * - Phase keep-out
     - cell met1 at least 0.21 from the centre line of t1 and t5
   * - N-well
     - y = 1.19 to 2.57, extending 0.19 past each side, with hvtp over the
       cell width in every cell but the CPAL buffer, whose PMOS are pfet_01v8
   * - lvtn (CPAL buffer)
     - from y = 0 to 0.81 over the cell width, and to 0.835 (0.18 above the
       gates) from 0.19 to the cell width less 0.19, so that it merges with
       the lvtn of any CPAL cell beside it or in the mirrored row and keeps
       0.38 from a neighbour's hvtp
   * - Implants (logic cells)
     - nsdm below y = 0.975 and psdm above y = 1.245, each reaching 0.19 into
       the mirrored row (in the CPAL buffer, nsdm below 0.78 and psdm above
       1.465, which leaves room for gate contacts between them)
   * - Implants (tap cell)
     - psdm from 0.19 to 0.865 and nsdm from 1.355 to 2.19
   * - Gate keep-out
     - 0.235 from the lower and upper cell edges
   * - NMOS diffusion
     - y = 0.235 to 0.85, and at most to 0.81 under a gate contact
   * - PMOS diffusion
     - y = 1.37 to 2.145, and at least from 1.405 under a gate contact. A
       pfet outside hvtp (P1 and P2 of the CPAL buffer) ends at 2.01 and
       keeps 0.18 from the cell sides: a static cell in the mirrored row
       brings its hvtp to 0.19 past the upper edge, and such a gate keeps
       0.18 from hvtp (hvtp.4)
   * - Gate contacts
     - y = 1.085 between the device rows of a static cell, at 0.93 to 1.80 in
       the CPAL buffer
   * - Largest finger
     - NMOS 0.615, PMOS 0.775 (0.64 outside hvtp)
   * - Cell met1
     - rails only, plus short jumpers on t2 to t4 listed as OBS

The gate keep-out, not the diffusion spacing, limits the device rows at the
cell edges. It is the poly.8 end cap (0.13) plus half of poly.2 (0.105) to the
gate of the mirrored row. Devices wider than the largest finger are folded.
N5 and N6 of the CPAL buffer (1.68 um each) take four fingers of 0.42 um.

3 Pin and track assignment
==========================

The seven horizontal tracks have a fixed use in all cells, as listed below.

.. list-table:: Horizontal tracks
   :header-rows: 1
   :widths: 12 14 74

   * - Track
     - y (um)
     - Use
   * - t0
     - 0.17
     - under the VGND rail
   * - t1
     - 0.51
     - phi1 strap, drawn by the block flow
   * - t2
     - 0.85
     - signal access
   * - t3
     - 1.19
     - signal access
   * - t4
     - 1.53
     - signal access
   * - t5
     - 1.87
     - phi2 strap, drawn by the block flow
   * - t6
     - 2.21
     - under the VPWR rail

A signal pin is an li1 bar on a vertical track. It must cross at least two of
t2, t3 and t4, covering a landing at each crossing, and the router reaches it
there. Cell met1 is kept off t1 and t5 by the phase keep-out.

A CPAL cell has one PHI pin. It is an li1 bar that crosses both t1 and t5 and
covers a landing at each. The phase that drives the cell is chosen at
placement by the net on its PHI pin. After placement the block flow drops one
mcon where the PHI bar crosses the strap of that net (the phase tap). One
cell design therefore serves either phase. The block flow draws each phase
strap through the whole row and writes the straps, their feeds and the phase
taps as special wiring of the nets phi1 and phi2, which the router does not
treat as signals.

The tap's mcon lies on the bar, 0.34 um from t2 and t4. A PHI bar therefore
carries no mcon on t2 or t4, which would stand 0.17 um from the tap against
the 0.19 um of ct.2. The strap widens from 0.14 to 0.23 um over the tap, so
met1 beside a landing must keep 0.255 um from the centre of t1 or t5, not the
0.21 um that the plain strap needs. Met1 of the cell on t2 or t4 over the
landing meets this when it is 0.14 um tall, and an mcon pad there (0.23 um
tall) does not. lowtide/block/phases.py checks the landing against the cell's met1 of
other nets before it drops a tap, and tests/test_flow.py checks the tap's
mcon against the mcons of both CPAL cells. lowtide_shift and its flow are described in
doc/block.rst.

Rows alternate in orientation. Because 2.38 um is a whole number of met1
pitches, a flipped row has the same track set. phi1 is always on the
cell-local track next to VGND, and the block flow places the phi1 strap on
local t1 and the phi2 strap on local t5 in each row.

The supply and body pins are listed below. Row cells have no body ties of
their own. VPB and VNB are tied to VPWR and VGND by lowtide__tap_1, which has
no body pins.
A CPAL cell uses VPWR only as its rail and as the bias of its n-well.

.. list-table:: Supply and body pins
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Layer
     - Shape
   * - VGND
     - met1
     - rail from y = -0.24 to 0.24, shared with the row below
   * - VPWR
     - met1
     - rail from y = 2.14 to 2.62, shared with the row above
   * - VPB
     - nwell
     - y = 1.19 to 2.57
   * - VNB
     - pwell
     - y = 0 to 1.19

The signal pins of the drawn logic cell and of the CPAL buffer are listed
below. Columns are numbered from 0 at x = 0.23.

.. list-table:: Signal pins
   :header-rows: 1
   :widths: 24 10 12 20 34

   * - Cell
     - Pin
     - Direction
     - Column (x)
     - Tracks crossed
   * - lowtide__inv_1
     - A
     - input
     - 1 (0.69)
     - t2, t3
   * - lowtide__inv_1
     - Y
     - output
     - 2 (1.15)
     - t2, t3, t4
   * - lowtide__cpal_buf_1
     - OUT
     - output
     - 0 (0.23)
     - t2, t3, t4
   * - lowtide__cpal_buf_1
     - IN
     - input
     - 1 (0.69)
     - t3, t4
   * - lowtide__cpal_buf_1
     - PHI
     - input
     - 11 (5.29)
     - t1 to t5
   * - lowtide__cpal_buf_1
     - INb
     - input
     - 27 (12.65)
     - t3, t4
   * - lowtide__cpal_buf_1
     - OUTb
     - output
     - 28 (13.11)
     - t2, t3, t4

4 Cells
=======

The cells drawn so far are listed below with their size. A site is 0.46 um
wide and all cells are 2.38 um high. The areas are signoff's figures
CELL.area_um2 from the run named in the table caption.

.. table:: from the signoff run in .ci/run at commit 11c18af

   +---------------------+---------------------+-------+------------+------------+
   | Cell                | Function            | Sites | Width (um) | Area (um2) |
   +=====================+=====================+=======+============+============+
   | lowtide__tap_1      | well and substrate  | 1     | 0.46       | 1.0948     |
   |                     | tie                 |       |            |            |
   +---------------------+---------------------+-------+------------+------------+
   | lowtide__fill_1     | filler              | 1     | 0.46       | 1.0948     |
   +---------------------+---------------------+-------+------------+------------+
   | lowtide__inv_1      | static inverter     | 3     | 1.38       | 3.2844     |
   +---------------------+---------------------+-------+------------+------------+
   | lowtide__tie_1      | constant HI and LO  | 3     | 1.38       | 3.2844     |
   +---------------------+---------------------+-------+------------+------------+
   | lowtide__cpal_buf_1 | CPAL buffer         | 29    | 13.34      | 31.7492    |
   +---------------------+---------------------+-------+------------+------------+
   | lowtide__cpal_buf_2 | CPAL buffer, twice  | 43    | 19.78      | 47.0764    |
   |                     | the drive           |       |            |            |
   +---------------------+---------------------+-------+------------+------------+

The kit's nearest cells set the area goals. lowtide__inv_1 comes in at
3.2844 um2 against 3.7536 um2 for sky130_fd_sc_hd__inv_1. lowtide__cpal_buf_1
misses its goal of 15.0144 um2 (sky130_fd_sc_hd__dlxtp_1) by 111%, because
its pass devices are twice the planned width, its CPL pairs sit beside the
pass devices, as section 5 explains, and its capacitors MC1 and MC2 take six
sites (section 9). The goal stands in signoff/pending. lowtide__cpal_buf_2
has no area goal in the specification. It is 1.48 times the area of buf_1
for twice the pass devices, and its capacitors MC1 and MC2 are 2.16 long
(section 9).

lowtide__tie_1 gives HI and LO through devices and never straight from a
rail. An NMOS with its gate on HI holds LO at VGND, and a PMOS with its gate
on LO holds HI at VPWR. It meets the 3.7536 um2 of sky130_fd_sc_hd__conb_1.
Its power-up from the state with HI low and LO high, where both devices are
off and only leakage restores it, has not been simulated.

5 CPAL buffer floorplan
=======================

The NMOS row of the buffer holds three strips that share no net. Pair A (N1,
N2) charges X, strip C holds N5, the latch pair N7 and N8, and N6, and pair B
(N3, N4) charges Y. Placing A and B at either side of C keeps X and Y short,
which matters because every femtofarad on them lowers the bootstrap of
equation (1) of the reference. The devices and their placement are listed
below, with x in um from the left cell edge.

One generator (lowtide/layout/cells/cpal_buf.py) draws both drives from their
sizes: the fingers of N5 and N6, of N7 and N8 and of P1 and P2, each 0.42 um
wide, and the length of MC1 and MC2 (section 9 sweeps them). Its NMOS and
PMOS finger strips, MOS capacitors and gate contacts are laygo2 templates
placed on the row's placement grid. The strips keep the contacted pitch of
0.43 um, so each template carries its devices at an offset from the site on
which it stands. The pin bars are routed on the row's routing grid, and the
met1 jumpers on a second grid whose columns are the cell's contact columns.

.. list-table:: CPAL buffer devices
   :header-rows: 1
   :widths: 14 22 64

   * - Device
     - Size (um)
     - Placement
   * - N1, N2
     - 0.42 each
     - pair A, sources on IN at x = 0.69 and 1.80, drain X at 1.12
   * - MC1
     - 0.42 by 0.81
     - the riser of X at x = 2.90, widened to 0.81 over a VGND diffusion
       with contacts at 2.355 and 3.445
   * - N5
     - 4 x 0.42
     - strip C, drains OUT at 4.00, 4.86 and 5.915, sources PHI at 4.43 and
       5.29
   * - N7, N8
     - 0.42 each
     - strip C, common source VGND at x = 6.605
   * - N6
     - 4 x 0.42
     - strip C, mirror of N5, drains OUTb at 7.295, 8.35 and 9.21, sources
       PHI at 7.92 and 8.78
   * - MC2
     - 0.42 by 0.81
     - the riser of Y at x = 10.31, widened to 0.81 over a VGND diffusion
       with contacts at 9.765 and 10.855
   * - N3, N4
     - 0.42 each
     - pair B, sources on INb at x = 11.54 and 12.65, drain Y at 12.22
   * - P1
     - 0.42, pfet_01v8
     - over N5, source PHI, gate OUTb
   * - P2
     - 0.42, pfet_01v8
     - over N6, source PHI, gate OUT

The plan sized N5, N6, P1 and P2 at 0.84 um. With those sizes the extracted
cell evaluated at tt but lost the race between N5 and P2 at ss, because X
boots only to about 1.3 V at 1.6 V and the PMOS of the losing side pulls its
output up as fast as N5 drives the winning one. N5 and N6 were doubled to 1.68
um and P1 and P2 halved to 0.42 um. With these sizes, nfet_01v8 pass devices
and hvt PMOS, the chain bench still lost 16 of 32 bits at ss, and the NMOS
became nfet_01v8_lvt and P1 and P2 pfet_01v8 (section 9). Every NMOS is
nfet_01v8_lvt under one lvtn band. The schematic
(cells/lowtide__cpal_buf_1.spice) carries these sizes and flavours.

lowtide__cpal_buf_2 comes from the same generator (lowtide/layout/cells/cpal_buf.py,
the function floorplan) with N5 and N6 in eight fingers of 0.42 (3.36 um
each) and MC1 and MC2 0.42 by 2.16. N1 to N4, N7, N8, P1 and P2 keep buf_1's
sizes. The floorplan is the same, wider: X's riser at x = 3.54, N5's drains OUT
at 5.50, 6.36, 7.22, 8.08 and 9.135 and its sources PHI between them, N6
mirrored from 10.515 to 14.15, Y's riser at 15.89 and pair B from 17.98 to
19.09, beside the OUTb pin bar at 19.55. The PHI pin bar is on the source of
N5 beside P1 at x = 8.51, and the slack that puts it on a
vertical track goes into the gap between X's riser and strip C.

The drains of each output are joined by a poly jumper below the PHI
columns, and the PHI sources by a met1 jumper on t2. P1 and P2 stand from
y = 1.59 to 2.01 (section 4), and a poly bar above the PMOS row joins the
gate of P1 to that of N7, which rises past the row (P2 and N8 alike). IN crosses the cell on
t3 and INb on t4, so the output pin bars sit at the two cell ends, clear of
those jumpers, and each crosses t2, t3 and t4.

6 Timing and power
==================

Both corners are characterised by lowtide.views.characterise on the netlists that
`signoff extract` writes, with the kit's libs.tech/combined models. Delays are
taken at 50% and slews from 20% to 80%. The figures below are read from
lib/lowtide__tt_025C_1v80.lib and lib/lowtide__ss_100C_1v60.lib as
characterised by make lib in .ci/run at commit 11c18af, which rebuilt them identical to
the files committed there.

The inverter is characterised as the kit's cells are, over input slews of 0.01
to 1.5 ns and loads of 0.5 to 181 fF. Its figures at an input slew of 0.122 ns
and a load of 9.5 fF are given below.

.. table:: lowtide__inv_1, A to Y, slew 0.122 ns, load 9.5 fF

   +--------+-----------+-----------+-----------+-----------+---------+-----------+
   | Corner | Rise (ps) | Fall (ps) | Rise slew | Fall slew | A (fF)  | Leakage   |
   |        |           |           | (ps)      | (ps)      |         | (nW)      |
   +========+===========+===========+===========+===========+=========+===========+
   | tt     | 170       | 95        | 153       | 70        | 1.92    | 0.0046    |
   +--------+-----------+-----------+-----------+-----------+---------+-----------+
   | ss     | 224       | 130       | 216       | 96        | 1.87    | 0.0068    |
   +--------+-----------+-----------+-----------+-----------+---------+-----------+

A CPAL output moves only on the edges of its phase. The Liberty arc is PHI to
OUT (and PHI to OUTb), positive unate, indexed by the 20% to 80% transition of
PHI (0.15 to 1.8 ns) and the load on each output (0.5 to 12 fF). PHI is driven
as a straight ramp of index / 0.6, so the reference's 1.25 ns ramp at 100 MHz
is the index point 0.75 ns. Each run starts from power-up and plays one period
of the opposite value before the measured one, with the trapezoidal pulses of
the plan's 10 ns period, so that the losing output and X and Y carry the
charge that they carry in a chain. The figures at the reference ramp and a
load of 3 fF are given below.

.. table:: lowtide__cpal_buf_1, PHI to OUT, PHI index 0.75 ns, load 3 fF

   +--------+-----------+-----------+-----------+-----------+
   | Corner | Rise (ps) | Fall (ps) | Rise slew | Fall slew |
   |        |           |           | (ps)      | (ps)      |
   +========+===========+===========+===========+===========+
   | tt     | 287       | 273       | 868       | 701       |
   +--------+-----------+-----------+-----------+-----------+
   | ss     | 421       | 449       | 687       | 844       |
   +--------+-----------+-----------+-----------+-----------+

At this point OUTb rises 6% later than OUT at both corners (305 against
287 ps at tt, 447 against 421 ps at ss), and its other figures are within 2%
of OUT's. The input and phase
capacitances and the leakage of the buffer are given below.

.. table:: lowtide__cpal_buf_1 pins and leakage

   +--------+---------+----------+----------+----------------+
   | Corner | IN (fF) | INb (fF) | PHI (fF) | Leakage (nW)   |
   +========+=========+==========+==========+================+
   | tt     | 4.51    | 4.18     | 8.72     | 0.013 to 0.025 |
   +--------+---------+----------+----------+----------------+
   | ss     | 4.56    | 4.23     | 8.96     | 0.018 to 0.033 |
   +--------+---------+----------+----------+----------------+

.. table:: lowtide__cpal_buf_2, PHI to OUT, PHI index 0.75 ns, load 3 fF, and pins

   +--------+-----------+-----------+-----------+-----------+---------+----------+----------+----------------+
   | Corner | Rise (ps) | Fall (ps) | Rise slew | Fall slew | IN (fF) | INb (fF) | PHI (fF) | Leakage (nW)   |
   |        |           |           | (ps)      | (ps)      |         |          |          |                |
   +========+===========+===========+===========+===========+=========+==========+==========+================+
   | tt     | 288       | 264       | 898       | 667       | 5.91    | 5.30     | 12.98    | 0.013 to 0.025 |
   +--------+-----------+-----------+-----------+-----------+---------+----------+----------+----------------+
   | ss     | 421       | 444       | 774       | 799       | 5.96    | 5.35     | 13.31    | 0.018 to 0.033 |
   +--------+-----------+-----------+-----------+-----------+---------+----------+----------+----------------+

The figures of both buffers are read from the Liberty files committed at
11c18af. buf_2's rising delay at the reference ramp is within 1 ps of
buf_1's at 3 fF and 10 ps shorter at 12 fF (388 against 399 ps at tt):
over the characterised loads the slope of the phase, not the pass device,
sets the delay. Its PHI pin carries 1.5 times buf_1's capacitance.

The internal energy in Liberty is the energy drawn from the supplies, as the
kit defines it. A CPAL buffer draws its switching energy from PHI, not from
VPWR, so its Liberty internal power is supply energy only. It is about
-5.9 fJ on the rising edge of PHI and +5.9 fJ on the falling edge at tt (buf_1
at the reference ramp and 3 fF), and
the two nearly cancel over a period. A power tool that reads this Liberty
therefore reports almost nothing for the CPAL buffer. The energy drawn from
the phases is not in Liberty at all, and Liberty-based power analysis does not
cover the phase nets. That energy is a figure of the chain bench
(benches/chain.sp, signoff run in .ci/run at commit 11c18af). With 2 fF on
each output it is 21.8 fJ per period for a buf_1 stage driving buf_2 and
16.1 fJ for a buf_2 stage driving buf_1 at tt, and 22.8 and 19.6 fJ at ss.

7 Operating conditions
======================

The library is specified from 1.6 to 1.8 V and from 25 to 100 C. Below
25 C the chain loses bits at the slow corner with 1.6 V: with 2 fF on each
output at 100 MHz it loses 1 bit at 0 C, 7 at -20 C and 8 at -40 C, and
keeps every bit at 10 MHz (signoff sim signoff/lowtide.toml chain --corner
ss --at temp=-40,-20,0 --at load=2f --at couple=0, on the cells of commit
132eecd).

A CPAL buffer takes its state from the input pulse while PHI is low. Once PHI
has risen, the cross-coupled P1, P2, N7 and N8 hold the outputs. In
tests/cases/late_input.sp, where IN rises in 1.25 ns while PHI is high, OUT
lifts to 0.31 V at tt, which is 17% of VDD and outside the 10% band that
counts as a clean low, while OUTb stays at 1.77 V (run by
tests/test_review_cases.py at commit 6dc7e3e, where the case is an expected
failure against its 0.2 V bound). It was 0.19 V in the same case before the
NMOS became nfet_01v8_lvt (commit 6ffc049), whose lower threshold lets the
late charge on X lift OUT further. An input must not move while PHI is high:
the stage can then lose the following bit, which the Verilog model does not
show. The
Verilog and Liberty latch therefore has the enable (IN | INb) & !PHI, not the
IN | INb of the plan, and no arc runs from IN or INb to an output.

Each output must be loaded with at most 12 fF, the largest load in Liberty.
No committed case runs the buffer above that load. Within that load the
chain fails at 100 MHz at the slow process with 1.6 V and 25 C. With 6 fF on
each output besides the next stage's input (11.9 fF in all on a buf_1 that
drives buf_2) and 0.83 fF from the third judged stage's INb to phi1, the
fourth stage loses 3 bits and the lowest active peak is 3.4% of the phase.
Without that capacitor the chain keeps every bit only with 2 fF and loses
bits with 3 to 6 fF. With it, it keeps every bit only with 2 fF. At 10 MHz
it keeps every bit with 2 to 6 fF, with and without the capacitor (signoff
sim signoff/lowtide.toml chain --corner ss --at temp=25 --at
load=2f,3f,4f,5f,6f --at couple=0,0.83f, on the cells of commit 132eecd,
before P1 and P2 moved below y = 2.01; the case of 4 fF without the
capacitor, which loses 3 bits, is that deck on the cells of commit e88b389).
At ss with 100 C, and at tt with 25 and 100 C, the chain keeps every bit
with 6 fF and the capacitor, with the lowest active peak at 96.0%,
98.8% and 98.8% (rows chain_errors_loaded and chain_swing_loaded, signoff run
in .ci/run at commit 11c18af). At 1.6 V and 25 C, X of a 1 stands near 0.75 V once PHI
has fallen, so N5 and P1 leave OUT near 0.2 V, and that OUT wins the race of
a following 0. P1 and P2 in two fingers remove the fault, but buf_1 then
takes 32 sites and no longer fits the gaps that the block's taps leave (29
sites in the first and last rows, 59 in the others).

Signoff's re-simulation of the arcs replays each PHI edge after input pulses
with 83 ps edges and a vector step taken from Liberty, with the input high
from power-up. The characteriser plays a period of the opposite value and then
a trapezoidal input pulse with 1.25 ns ramps, released 1.25 ns before the PHI
edge. Of the 84 items of the signoff run in .ci/run at commit 11c18af, 71
agree. Thirteen stand in signoff/pending: four PHI delays and slews of buf_1,
two at tt and two at ss, which differ by 5.2% to 9.6%, seven of buf_2, which
differ by 5.1% to 8.5%, and buf_2's sum of rise and fall energy at each
corner, 0.18 fJ (tt) and 0.19 fJ (ss) from signoff's replay against some 5 to
7 fJ on either edge. The delay of the
buffer depends on how long its input was high before PHI rose. At ss, with
12 fF on each output, PHI to OUT takes 340, 367, 412 and 482 ps after the
input was high for 2.69, 1.5, 0.75 and 0.4 ns (tests/cases/ss_history.sp, run
by tests/test_review_cases.py at commit 6dc7e3e), and X stands at 1.27 V and
1.11 V before the bootstrap at the two ends of that range. The case asserts
that the delay moves by half, and with 42% it is an expected failure. Before
the NMOS became nfet_01v8_lvt (commit 6ffc049) the same case gave 685 to
1200 ps, and seven arcs items at ss differed by up to 83% in the signoff runs
of that buffer.

8 Power-clocks and the chain
============================

A CPAL block runs on two trapezoidal power-clocks of period T, phi1 and phi2,
with ramps and flat tops of T/8 and phi2 delayed by T/2, so the phases never
overlap. Each CPAL output follows its own phase and lags its input by half a
period. At power-up a CPAL cell that has not yet seen a valid input strands
one output near the PMOS threshold, so a CPAL block must be flushed after its
power-clocks start. The chain bench plays 12 periods of alternating data
first, two for each cell of the chain.

The chain bench (benches/chain.sp) places an unjudged lowtide__cpal_buf_1
driver, four judged stages and a load stage on alternate phases at 100 MHz,
with 2 fF on each output, and judges all 32 bits of the pattern at the fourth
stage. The judged stages 1 and 3 are lowtide__cpal_buf_1 and stages 2 and 4
lowtide__cpal_buf_2, so that each drive is judged driving and driven by the
other. benches/chain_oxide_constant.sp (buf_1) and chain_oxide_constant_2.sp
(buf_2) find the settled levels of X and Y under constant data by bisection,
with the drive under test between a buf_1 driver and a buf_1 load, in one
ngspice run for each value and corner. The settled level is the one from
which the node rises by at most 0.2 mV in 100 periods, each level taken
0.5 ns before PHI rises. Near it X of buf_1 climbs by under a millivolt in
100 periods, and X of buf_2 rests within 0.1 mV over 200 periods anywhere
from there to some 0.15 V above. A run from 30 mV below must rise by more
than 0.4 mV in 200 periods and one from 30 mV above must not, or the run
fails. The columns tt and ss below are from
the signoff run in .ci/run at commit 11c18af on the buffers of section 5, and
the columns "buf_1" from the signoff run of main at commit 1811686, with buf_1
on all four judged stages (variant H of section 9). An empty cell was not
printed by that run.

.. table:: Chain figures, buf_1 on judged stages 1 and 3 and buf_2 on 2 and 4, and buf_1 on all four

   +------------------------------------------+------------+--------+--------+----------+----------+
   | Figure                                   | Limit      | tt     | ss     | buf_1 tt | buf_1 ss |
   +==========================================+============+========+========+==========+==========+
   | chain.swing_pct                          | >= 95      | 99.1   | 97.5   | 99.8     | 99.3     |
   +------------------------------------------+------------+--------+--------+----------+----------+
   | chain.low_pct                            | <= 5       | 10.6   | 10.8   | 8.8      | 10.0     |
   +------------------------------------------+------------+--------+--------+----------+----------+
   | chain.lag_min_deg                        | >= 170     | 178.6  | 178.7  | 179.5    | 178.5    |
   +------------------------------------------+------------+--------+--------+----------+----------+
   | chain.lag_max_deg                        | <= 190     | 181.4  | 181.3  | 180.4    | 180.5    |
   +------------------------------------------+------------+--------+--------+----------+----------+
   | chain.errors                             | 0          | 0      | 0      | 0        | 0        |
   +------------------------------------------+------------+--------+--------+----------+----------+
   | chain.recovery_periods                   | <= 12      | 2      | 3      | 2        | 3        |
   +------------------------------------------+------------+--------+--------+----------+----------+
   | chain.oxide_max_v (V)                    | <= 1.95    | 1.86   | 1.65   | 1.88     | 1.68     |
   +------------------------------------------+------------+--------+--------+----------+----------+
   | chain_oxide_constant.oxide_max_v (V)     | <= 1.95    | 2.02   | 1.76   |          |          |
   +------------------------------------------+------------+--------+--------+----------+----------+
   | chain_oxide_constant_2.oxide_max_v (V)   | <= 1.95    | 2.07   | 1.83   |          |          |
   +------------------------------------------+------------+--------+--------+----------+----------+
   | chain.phase_delay_ps                     | reported   | 365    | 502    | 351      | 481      |
   +------------------------------------------+------------+--------+--------+----------+----------+
   | chain.boost_mv                           | reported   | 471    | 380    | 471      | 381      |
   +------------------------------------------+------------+--------+--------+----------+----------+
   | chain.energy_fj                          | reported   | 19.0   | 21.2   | 14.8     | 17.3     |
   +------------------------------------------+------------+--------+--------+----------+----------+
   | chain.energy_buf_1_fj                    | reported   | 21.8   | 22.8   |          |          |
   +------------------------------------------+------------+--------+--------+----------+----------+
   | chain.energy_buf_2_fj                    | reported   | 16.1   | 19.6   |          |          |
   +------------------------------------------+------------+--------+--------+----------+----------+
   | hdchain.energy_fj                        | reported   | 5.06   | 4.04   | 5.06     | 4.04     |
   +------------------------------------------+------------+--------+--------+----------+----------+

In the run of the tt and ss columns, the chain carries every bit at both
corners and recovers within 3 periods, and within 4 at tt and 3 at ss with a
stranded OUTb planted at power-up (chain_stranded_recovery). The two
chain_oxide_constant rows, with the settled level above, fail at tt. Under a constant 1, X of buf_1 settles at 1.38 V before PHI rises and
peaks at 1.92 V at tt, and its N2 sees 2.02 V from X to INb, which dipped to
-0.21 V in the run at commit 52398d6; X of buf_2 settles at 1.42 V and peaks at 1.94 V, and its N2 sees
2.07 V. Under a constant 0, Y settles at 1.37 V (buf_1) and 1.42 V (buf_2)
at tt, and N3 sees 1.94 V in both. Both rows stand in signoff/pending.
N1 and N3 as nfet_01v8 hold them (1.84 and 1.87 V) but lose 17 bits of the
loaded chain at ss with 25 C (section 7), N1 to N4 as nfet_01v8 lose 6 bits
of it at 100 C, and MC1 and MC2 cannot grow within buf_1's 29 sites (edits
of the extracted netlists, 20 December 2026). chain.boost_mv is taken on the first judged stage, a buf_1.
chain.energy_fj is the mean of the four judged stages, and
chain.energy_buf_1_fj and chain.energy_buf_2_fj the mean of each drive's two.
A buf_1 stage draws more than a buf_2 stage because it drives buf_2's larger
input. The planted fault tests/faults/swap_in_inb.patch fails chain_errors.
The output that must stay low still reaches 10.6% of its phase at tt and 10.8%
at ss near the end of the phase's rise, and chain_low stands in
signoff/pending. A stage draws 3.7 times the energy of a kit inverter stage
at tt, and equations (1) to (3) are set beside the measurements in
doc/energy.rst.

A CPAL cell may drive at most the next drive up: buf_1 drives buf_1 or
buf_2, and buf_2 drives buf_1 or buf_2. The inactive output rises with the
cell downstream, because the next stage's N3 dumps the charge that its Y
still holds into the output that must stay low, and N8 must sink it. In the
chain the buf_1 stages, which drive buf_2, reach 10.8% at ss, and the buf_2
stages, which drive buf_1, 9.3% (the chain waveforms of today's sizes in the
sizing study of section 9, run at commit 4195b81).

ngspice 45 runs two OpenMP threads per process unless
told and ignores OMP_NUM_THREADS, so every run of the project and of signoff
sets num_threads to 1 (a .spiceinit that lowtide/views/ngspice.py writes into each
run folder, and [spice] init in signoff/lowtide.toml). A .lib statement makes
ngspice read the files of every section of the kit's library, 6 to 10 s a
run on this machine against 0.4 s for one section (timed while commit 5aa900f
was prepared), so the project's decks include the files of the corner's section only,
as signoff's header does. The constant-data bisection, the longest serial job,
runs as one ngspice run for each drive, value and corner, eight side by side,
which took 3 min 51 s on 8 cores (signoff sim of both benches at tt and ss
on the cells of commit 132eecd).
On a clean clone of commit 5aa900f, .ci/run took 522 s on 8 cores, with
signoff's spec check at 157 s.

9 CPAL buffer design study
==========================

The buffer of sections 4 and 5 came out of a study on the chain bench of
section 8, run on the extracted netlist of each variant at tt and ss. The
study was made on 20 December 2026. Each drawn variant was built by
lowtide.layout.build, passed signoff's DRC and LVS, was extracted by signoff extract,
and ran through benches/chain.sp with the deck and models that signoff sim
writes. The figures of the chosen buffer H come from the signoff run of main
at commit 1811686, and those of the present chain, with buf_2 on stages 2 and
4, from the signoff run in .ci/run at commit 5aa900f, before P1 and P2 moved
below y = 2.01 (section 5). The other rows come from runs of the same deck made outside the
repository, whose scripts and waveforms are not committed. Every
constant-data figure of this section (settled level, settled peak, "oxide
const.") comes from the bisection of that time, which stopped about 0.1 V
below the level at which X settles, so those figures read low, and the
sizes chosen on them leave N2 at 2.02 and 2.07 V at tt (section 8).

What failed at ss
-----------------

At ss (1.6 V, 100 C) the chain lost its bits only where the data changed.
After a 0, the output OUTb that had followed PHI up did not follow it back
down. With nfet_01v8 pass devices and pfet_01v8_hvt P1 and P2 (variant A
below), OUTb stayed near 0.96 V when PHI reached ground, and near 0.6 V when
the next phase pulse began. P2 stops conducting at its threshold, about 1 V for the hvt device at
ss. N6 stops conducting when Y, which falls back to its precharge of about
0.55 V with PHI, is no longer a threshold above PHI. The stranded OUTb then
held N7 on and P1 half off in the next period, and it won the race against an
OUT that N5 was driving up. The driver stage's own stranded rail lifted the
first judged stage's INb to 0.25 V in the same way.

Variants drawn and extracted
----------------------------

.. table:: Variants of lowtide__cpal_buf_1 on the chain bench (2 fF per output, 100 MHz)

   +---------------------------+-------+--------+------+-------+------+-------+------+--------+------+-------+
   | Variant                   | Sites | Oxide  | tt   | tt    | tt   | ss    | ss   | ss     | ss   | tt    |
   |                           |       | const. | low  | oxide | fJ   | wrong | low  | swing  | fJ   | const.|
   |                           |       | tt (V) | (%)  | (V)   |      | bits  | (%)  | (%)    |      | peak  |
   +===========================+=======+========+======+=======+======+=======+======+========+======+=======+
   | A: 4 x 0.42 N5 and N6,    | 23    | 2.057  | 7.4  | 1.92  | 16.9 | 16    | 99.9 | 2.5    | 40.8 | 1.95  |
   | nfet_01v8, P1 and P2 hvt  |       |        |      |       |      |       |      |        |      |       |
   +---------------------------+-------+--------+------+-------+------+-------+------+--------+------+-------+
   | B: A with 8 x 0.42 N5 and | 31    | 2.33   | 8.1  | 2.11  | 16.3 | 3     | 99.96| 3.3    | 21.4 | 2.21  |
   | N6, P1 and P2 pfet_01v8   |       |        |      |       |      |       |      |        |      |       |
   +---------------------------+-------+--------+------+-------+------+-------+------+--------+------+-------+
   | C: B with 6 x 0.42        | 27    |        | 7.7  | 2.01  | 15.3 | 3     | 99.98| 3.3    | 19.7 |       |
   +---------------------------+-------+--------+------+-------+------+-------+------+--------+------+-------+
   | D: C with N1 and N4 in    | 33    | 2.06   | 4.6  | 1.88  | 22.9 | 3     | 99.9 | 2.9    | 29.1 | 1.95  |
   | two fingers, N7 and N8 in |       |        |      |       |      |       |      |        |      |       |
   | three                     |       |        |      |       |      |       |      |        |      |       |
   +---------------------------+-------+--------+------+-------+------+-------+------+--------+------+-------+
   | E: D with 8 x 0.42 N5 and | 37    | 2.19   | 4.1  | 1.97  | 23.3 | 3     | 99.8 | 3.0    | 30.4 | 2.07  |
   | N6                        |       |        |      |       |      |       |      |        |      |       |
   +---------------------------+-------+--------+------+-------+------+-------+------+--------+------+-------+
   | F: A with N5 and N6       | 23    | 2.12   | 7.1  | 1.92  | 11.7 | 0     | 9.3  | 99.7   | 15.8 | 2.01  |
   | nfet_01v8_lvt, P1 and P2  |       |        |      |       |      |       |      |        |      |       |
   | pfet_01v8                 |       |        |      |       |      |       |      |        |      |       |
   +---------------------------+-------+--------+------+-------+------+-------+------+--------+------+-------+
   | G: F with MC1 and MC2     | 27    | 1.88   | 7.8  | 1.89  | 14.6 | 0     | 10.6 | 99.5   | 17.9 | 1.77  |
   | (0.42 by 0.27)            |       |        |      |       |      |       |      |        |      |       |
   +---------------------------+-------+--------+------+-------+------+-------+------+--------+------+-------+
   | H: G with every NMOS      | 29    | 1.90   | 8.8  | 1.88  | 14.8 | 0     | 10.0 | 99.3   | 17.3 | 1.79  |
   | nfet_01v8_lvt under one   |       |        |      |       |      |       |      |        |      |       |
   | lvtn band, MC1 and MC2    |       |        |      |       |      |       |      |        |      |       |
   | 0.81 long (chosen)        |       |        |      |       |      |       |      |        |      |       |
   +---------------------------+-------+--------+------+-------+------+-------+------+--------+------+-------+

"Oxide const." is chain_oxide_constant.oxide_max_v and "const. peak" the
settled peak of X under constant 1, both at tt. An empty cell was not run.
Every variant kept its bits at tt and met chain_swing there. B to E show
that wider pass devices, wider N1 and N4 and wider latch devices in
nfet_01v8 do not remove the stranded rail at ss: each lost three bits at the
start of the alternating flush. B and E also raised the settled peak, since
a larger N5 gate raises the bootstrap ratio of equation (1). F removes the
stranded rail. Its pass devices conduct at a lower gate voltage, and its
PMOS stop conducting nearer ground, so the output of the previous bit returns
to ground with its phase. F keeps the size and floorplan of A and draws 31%
less energy per stage at tt.

F puts lvtn over N5 and N6 only. lvtn.9 keeps lvtn 0.38 from hvtp, which
the CPAL cell lacks, and lvtn.3a keeps it 0.18 from the gates of N1 to N4, N7
and N8. lvtn.4b makes it reach 0.18 below the gates, that is to 0.055 from
the cell edge, so it runs down to the edge to meet the lvtn of a CPAL cell in
the mirrored row. Two such regions that miss each other by less than 0.38
break lvtn.2: the lvtn of F and G over N5 ran from x = 3.50 to 5.30, and two
buffers 4 sites apart in mirrored rows would leave 0.04 between them. A
second drive drawn with its own regions failed lvtn.2 and lvtn.1a against G
in signoff's abutment check (finding F5 of doc/design_review.rst).

H therefore makes every NMOS nfet_01v8_lvt and draws lvtn as one band over
the NMOS row: from the lower edge to 0.81 across the whole width, and to
0.835 from 0.19 to the width less 0.19. Any two CPAL cells, beside each
other or in mirrored rows, now either merge where their bands overlap or keep
at least a site apart, and the band keeps 0.38 from the hvtp of a static
neighbour (lvtn.9). A CPAL cell in the mirrored row that only meets H at a
corner, with no overlap in x, has not been run through the DRC deck.
nfet_01v8_lvt N1 and N4 charge X and Y further, about 0.17 V higher at tt
under constant data, so MC1 and MC2 grow from 0.27 to 0.81 long to hold the
settled peak within 1.95 V, at two more sites.

The capacitance of X and Y
--------------------------

Capacitance on X and Y lowers the bootstrap at both corners (finding F2). It
was swept by adding a capacitor from each of X and Y to ground in a copy of
F's extracted netlist, with no other change.

.. table:: Capacitance added to X and to Y in F's extracted netlist

   +--------+----------------+--------+----------+--------+--------+--------+
   | Added  | Oxide const.   | tt low | ss wrong | ss     | ss low | tt     |
   | (fF)   | tt (V)         | (%)    | bits     | swing  | (%)    | energy |
   |        |                |        |          | (%)    |        | (fJ)   |
   +========+================+========+==========+========+========+========+
   | 0      | 2.12           | 7.1    | 0        | 99.7   | 9.3    | 11.7   |
   +--------+----------------+--------+----------+--------+--------+--------+
   | 0.5    | 2.00           | 7.4    | 0        | 99.6   | 9.6    | 12.9   |
   +--------+----------------+--------+----------+--------+--------+--------+
   | 1      | 1.91           | 7.7    | 0        | 99.5   | 9.9    | 13.8   |
   +--------+----------------+--------+----------+--------+--------+--------+
   | 2      | 1.80           | 8.2    | 0        | 99.3   | 10.5   | 15.5   |
   +--------+----------------+--------+----------+--------+--------+--------+
   | 3      |                | 8.6    | 0        | 99.1   | 11.1   | 16.8   |
   +--------+----------------+--------+----------+--------+--------+--------+
   | 4      |                | 8.8    | 0        | 98.9   | 11.7   | 18.1   |
   +--------+----------------+--------+----------+--------+--------+--------+

An empty cell was not run.

With F's pass devices, a window exists for every row but chain_low: from
about 1 fF the settled peak stays within 1.95 V, and up to 4 fF the chain
keeps its bits and its swing at ss. chain_low has no window. It fails at both
corners without the capacitor and rises with it. In the nfet_01v8 variants
the window did not exist, because 0.5 fF on X and Y of D raised its wrong
bits at ss from 3 to 9.

G places a MOS capacitor under each riser: the riser poly of X (and of Y)
crosses a VGND diffusion of its own, 0.42 wide, which makes an nfet of 0.42
by 0.27 with both diffusions on VGND (MC1 and MC2 in the schematic). It holds
about 1 fF while X is above its threshold, which is where the bootstrap
happens, and it costs four sites, because each diffusion keeps 0.27 from pair
A or B and from strip C, and strip C moves by whole sites so that the PHI pin
bar stays on a vertical track. In H the riser widens to 0.81 over that
diffusion, and the gates of MC1 and MC2 hold 2.8 fF on X and on Y
(doc/energy.rst).

chain_low
---------

The output that must stay low rises with its phase until its partner has
risen far enough for N8 to clamp it. In G at ss it starts near -0.11 V and
reaches about 0.14 V near the end of PHI's rise, while OUT still lags PHI by
about 0.7 V and P2 conducts. N7 and N8 in two fingers each, tried on the
extracted netlist of G, gave 4.8% at tt and 10.3% at ss, and in three fingers
on F 4.5% and 9.5%. No variant came below 7% at ss, and the row stands in
signoff/pending. H reaches 8.8% at tt and 10.0% at ss (signoff run at commit
1811686).

The second drive
----------------

lowtide__cpal_buf_2 doubles N5 and N6 to eight fingers. Their gates on X and
Y double with them, and so does the bootstrap of equation (1) unless X and Y
carry more capacitance. The length of MC1 and MC2 was swept with the rest of
the cell fixed. Each variant was built by lowtide.layout.build and extracted by
signoff extract, and its constant-data figures come from the bench of
section 8 with both drives: at 1.08 from a signoff run of the working tree,
at 1.62 and 2.16 from signoff sim signoff/lowtide.toml chain_oxide_constant
--corner tt in copies of the project outside the repository, all on
20 December 2026 before commit 9ad5727. That bench then bisected on the
drift from period 2 to period 22, taken at phi1's edge (see the start of
this section).

.. table:: MC1 and MC2 of lowtide__cpal_buf_2, constant 1 at tt

   +-------------+-------+------------------+-----------------+----------------+
   | MC length   | Sites | X settled (V)    | X peak (V)      | Oxide const.   |
   | (um)        |       |                  |                 | tt (V)         |
   +=============+=======+==================+=================+================+
   | 1.08        | 38    | 1.277            | 1.970           | 2.092          |
   +-------------+-------+------------------+-----------------+----------------+
   | 1.62        | 41    | 1.284            | 1.858           | 1.990          |
   +-------------+-------+------------------+-----------------+----------------+
   | 2.16        | 43    | 1.291            | 1.781           | 1.920          |
   | (chosen)    |       |                  |                 |                |
   +-------------+-------+------------------+-----------------+----------------+

The largest voltage is across N2 of buf_2, from its gate on INb, which dips
to about -0.14 V, to X. At 2.16 the settled peak of buf_2 is that of buf_1
within 0.01 V. The chain with buf_2 on stages 2 and 4 keeps every bit at both
corners, with a swing of 97.5% at ss (signoff run in .ci/run at commit
11c18af) against 99.3% with buf_1 alone (commit 1811686), and chain_low rises
from 10.0% to 10.8% at ss. The 1.08 run also gave
the chain at 1.08: no wrong bits, swing 98.5% and low 10.5% at ss.

Sizing study of the clamps
--------------------------

The buffer's generator takes its sizes (N5 and N6 fingers, N7 and N8
fingers, P1 and P2 fingers, all 0.42 um wide, and the length of MC1 and MC2,
or none), and python -m lowtide.benches.study draws each variant of
benches/study_variants.toml in a tree of its own, extracts it and runs the
plain chain at tt and ss, and the loaded chain of section 7 at 25 and
100 C at each (since the rows chain_errors_loaded and chain_swing_loaded,
which the table below predates). buf_2 takes twice buf_1's N5 and N6 and the same
clamps, and its MC1 and MC2 keep today's ratio to buf_1's. The table below
is from that study at commit 4195b81 (40 variants, 15 minutes on 8 cores),
before P1 and P2 moved below y = 2.01, which moved the present drives'
chain_low, swing, oxide and energy by at most 0.1 in the units of the table
(section 8; the spread was not measured again).
Sizes are buf_1's, sites are buf_1's and buf_2's, chain_low and swing are in
%, the chain's own oxide figure in V, the energy is the mean per judged
stage and period in fJ, and the spread is the range of the judged outputs'
delay behind their phase over the pattern in ps, which is the history that
moves the arcs.

.. table:: Sizing study of lowtide__cpal_buf_1 and lowtide__cpal_buf_2, first row today's sizes

   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | N5/N6 | N7/N8 | P1/P2 | MC (um) | Sites | Low tt | Low ss | Swing ss | Oxide tt | Energy tt | Spread tt |
   +=======+=======+=======+=========+=======+========+========+==========+==========+===========+===========+
   | 4     | 1     | 1     | 0.81    | 29/43 | 10.6   | 10.8   | 97.6     | 1.86     | 18.9      | 125       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 4     | 1     | 2     | 0.81    | 32/45 | 11.5   | 12.4   | 99.5     | 1.84     | 16.9      | 105       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 4     | 2     | 1     | 0.81    | 32/46 | 6.3    | 10.2   | 97.4     | 1.86     | 20.7      | 123       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 4     | 2     | 2     | 0.81    | 35/48 | 6.8    | 9.4    | 99.5     | 1.83     | 18.5      | 102       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 4     | 3     | 1     | 0.81    | 33/47 | 5.2    | 10.9   | 97.1     | 1.85     | 22.2      | 123       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 4     | 3     | 2     | 0.81    | 35/49 | 5.9    | 9.9    | 99.5     | 1.83     | 19.5      | 104       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 4     | 4     | 1     | 0.81    | 36/50 | 5.5    | 12.1   | 96.6     | 1.85     | 24.3      | 126       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 4     | 4     | 2     | 0.81    | 38/52 | 6.1    | 10.4   | 99.4     | 1.84     | 21.2      | 106       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 6     | 1     | 1     | 0.81    | 33/50 | 10.6   | 10.8   | 96.5     | 1.84     | 20.3      | 151       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 6     | 1     | 2     | 0.81    | 35/53 | 11.7   | 12.4   | 99.3     | 1.84     | 18.1      | 125       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 6     | 2     | 1     | 0.81    | 36/54 | 6.3    | 9.2    | 96.3     | 1.84     | 22.0      | 146       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 6     | 2     | 2     | 0.81    | 39/56 | 6.8    | 8.4    | 99.3     | 1.83     | 19.6      | 116       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 6     | 3     | 1     | 0.81    | 37/54 | 4.5    | 9.5    | 96.1     | 1.84     | 23.3      | 144       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 6     | 3     | 2     | 0.81    | 39/57 | 4.8    | 8.7    | 99.3     | 1.83     | 20.5      | 115       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 6     | 4     | 1     | 0.81    | 40/57 | 4.5    | 10.5   | 95.6     | 1.84     | 25.1      | 145       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 6     | 4     | 2     | 0.81    | 42/60 | 4.9    | 9.1    | 99.2     | 1.84     | 21.9      | 115       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 8     | 1     | 1     | 0.81    | 37/57 | 10.6   | 10.8   | 95.4     | 1.94     | 21.8      | 187       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 8     | 1     | 2     | 0.81    | 39/60 | 11.8   | 12.4   | 99.1     | 1.95     | 19.5      | 147       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 8     | 2     | 1     | 0.81    | 40/60 | 6.3    | 8.5    | 95.3     | 1.93     | 23.3      | 179       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 8     | 2     | 2     | 0.81    | 42/63 | 6.8    | 8.1    | 99.1     | 1.95     | 20.7      | 138       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 8     | 3     | 1     | 0.81    | 41/61 | 4.5    | 8.9    | 95.1     | 1.93     | 24.5      | 175       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 8     | 3     | 2     | 0.81    | 43/63 | 4.8    | 7.9    | 99.1     | 1.95     | 21.5      | 134       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 8     | 4     | 1     | 0.81    | 44/64 | 4.1    | 9.7    | 94.6     | 1.93     | 26.1      | 174       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 8     | 4     | 2     | 0.81    | 46/66 | 4.2    | 8.1    | 99.0     | 1.95     | 22.8      | 133       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 4     | 3     | 2     | 0.40    | 35/44 | 5.3    | 8.8    | 99.7     | 1.88     | 15.9      | 133       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 4     | 3     | 2     | none    | 30/37 | 4.7    | 8.1    | 99.8     | 2.39     | 9.7       | 233       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 4     | 4     | 2     | 0.40    | 38/48 | 5.6    | 9.5    | 99.6     | 1.88     | 17.5      | 135       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 4     | 4     | 2     | none    | 34/40 | 4.9    | 8.3    | 99.8     | 2.39     | 10.8      | 239       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 6     | 3     | 2     | 0.40    | 39/51 | 4.5    | 7.7    | 99.5     | 2.04     | 16.3      | 172       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 6     | 3     | 2     | none    | 33/45 | 4.2    | 7.2    | 99.7     | 2.50     | 9.9       | 141       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 6     | 4     | 1     | 0.40    | 40/52 | 4.1    | 8.6    | 96.9     | 2.02     | 20.3      | 220       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 6     | 4     | 1     | none    | 34/46 | 4.2    | 7.1    | 98.2     | 2.48     | 11.9      | 179       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 6     | 4     | 2     | 0.40    | 42/54 | 4.5    | 8.0    | 99.5     | 2.04     | 17.5      | 172       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 6     | 4     | 2     | none    | 36/48 | 4.6    | 7.5    | 99.7     | 2.50     | 10.6      | 146       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 8     | 3     | 2     | 0.40    | 43/59 | 4.4    | 7.2    | 99.3     | 2.15     | 17.2      | 189       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 8     | 3     | 2     | none    | 37/53 | 4.1    | 6.8    | 99.6     | 2.55     | 10.8      | 80        |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 8     | 4     | 1     | 0.40    | 43/60 | 4.1    | 8.2    | 95.8     | 2.13     | 20.9      | 250       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 8     | 4     | 1     | none    | 38/53 | 3.9    | 6.4    | 97.4     | 2.53     | 12.4      | 103       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 8     | 4     | 2     | 0.40    | 46/62 | 4.3    | 7.4    | 99.3     | 2.16     | 18.2      | 190       |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+
   | 8     | 4     | 2     | none    | 40/56 | 4.3    | 7.0    | 99.6     | 2.55     | 11.4      | 84        |
   +-------+-------+-------+---------+-------+--------+--------+----------+----------+-----------+-----------+

No variant keeps chain_low within 5% at ss. Wider N7 and N8 bring it to
about 4.5% at tt, and two fingers of P1 and P2 are needed with them at ss.
Wider N5 and N6 help at ss and raise the energy and the chain's oxide. The
stages that carry the figure are the buf_1 stages, which drive buf_2: with
N5 and N6 in eight fingers, N7 and N8 in three and P1 and P2 in two they
reach 7.9% at ss while the buf_2 stages reach 5.4%. Shorter MC1 and MC2
lower the figure to 6.4% at ss and the energy to about 10 fJ, but every
variant without them, and every variant with them at 0.40 and N5 and N6 in
six or eight fingers, breaks the chain's own oxide row at tt. The finalists were run through the constant-data benches as well
(benches/study_finalists.toml, the same commit's tree): the settled peak of
X rises to 2.10 to 2.61 V at tt and the constant-data oxide to 2.21 to
2.74 V, against 1.79 V and 1.90 to 1.92 V for today's sizes, which that run
reproduced. So MC1 and MC2 cannot shrink until the oxide is held by other
means, and the chain_low row stays in signoff/pending with the nearest
variants. The sizes of sections 4 and 5 stay.

The flavour of N1 to N4 was tried as such a means in a probe outside the
repository on 20 December 2026: the study's extracted netlists of two
variants without MC1 and MC2, and of today's sizes, with N1 to N4 of both
drives changed to nfet_01v8 and the chain deck run again in ngspice outside signoff. Without
MC1 and MC2 (N5 and N6 in eight fingers, N7 and N8 in three, P1 and P2 in
two) the chain's oxide still reached 2.39 V at tt, and chain_low rose from
6.8% to 7.8% at ss. With today's sizes chain_low rose from 10.8% to 14.1% at
ss. The layout would also need lvtn to stop short of N1 to N4, which finding
F6 of the design review makes hard, so the flavour was not drawn.

Couplings from outside the cell (finding F3)
--------------------------------------------

The chain bench takes a parameter couple, a capacitor from the third judged
stage's INb to phi1. The third stage is a buf_1, and its INb is an output of
phi2 that floats low while phi1 is high, so the capacitor lifts it as phi1
rises. On H, with buf_1 on all four judged stages and the capacitor on the
second stage's INb, the chain kept every bit at ss at 9 fF and lost 8 at
10 fF (signoff run of 20 December 2026 at commit 1811686). G kept every bit at
5 fF and lost 6 at 6 fF, and F lost 4 at 6 fF, in the study's runs. With buf_2
on the second stage the chain kept every bit at 9 and 10 fF (signoff run at
commit 4ffc6af), so a floating rail into buf_1 is the
victim that sets the budget.

chain_low is above its limit at ss without the capacitor, so the budget is
taken where the coupling raises chain_low by 2 points over its own figure, or
where chain_errors fails, whichever comes first, at ss. The table below is
from `signoff sim signoff/lowtide.toml chain --corner ss --at couple=...` on
the tree committed as 5aa900f.

.. table:: The chain at ss with a capacitor from the third judged stage's INb to phi1

   +---------------+----------------+----------------+--------+
   | Capacitor (fF)| chain.low_pct  | chain.swing_pct| errors |
   +===============+================+================+========+
   | 0             | 10.84          | 97.56          | 0      |
   +---------------+----------------+----------------+--------+
   | 0.5           | 10.86          | 97.51          | 0      |
   +---------------+----------------+----------------+--------+
   | 1             | 11.71          | 97.45          | 0      |
   +---------------+----------------+----------------+--------+
   | 1.5           | 12.58          | 97.39          | 0      |
   +---------------+----------------+----------------+--------+
   | 1.75          | 13.00          | 97.36          | 0      |
   +---------------+----------------+----------------+--------+
   | 2             | 13.40          | 97.33          | 0      |
   +---------------+----------------+----------------+--------+
   | 4             | 15.86          | 97.11          | 0      |
   +---------------+----------------+----------------+--------+
   | 6             | 17.63          | 96.92          | 0      |
   +---------------+----------------+----------------+--------+
   | 8             | 99.96          | 2.84           | 3      |
   +---------------+----------------+----------------+--------+

chain_low passes 12.84%, 2 points over 10.84%, at about 1.66 fF, between the
runs at 1.5 and 1.75 fF, long before the first wrong bit at 8 fF. Half of it,
0.83 fF, is the coupling budget that a routed block must keep between a
floating rail and the nets of the other phase, outside the cells. The stretch
row chain_coupling_errors prints the wrong bits at 6 and 8 fF. The routed
lowtide_shift is over the budget on every phi1 OUTb rail, because the phase
straps run beside the cells' met1 (doc/block.rst, section 6).

Energy
------

At 100 MHz with 2 fF on each output, H draws 14.8 fJ per stage and period at
tt, against 5.06 fJ for a stage of sky130_fd_sc_hd__inv_1 on the same load
(hdchain), 2.9 times as much, and 17.3 fJ against 4.04 fJ at ss (buf_1 on
all four judged stages, signoff run at commit 1811686). With buf_2 on stages
2 and 4 the mean of the four stages is 19.0 fJ at tt and 21.2 fJ at ss, 3.7
and 5.2 times the kit's inverter stage. The buf_1 stages, which drive buf_2,
draw 21.8 and 22.8 fJ, and the buf_2 stages, which drive buf_1, 16.1 and
19.6 fJ (signoff run in .ci/run at commit 11c18af). buf_2 drives the same
2 fF as buf_1 in the chain, so its larger pass devices and capacitors only
add charge there.

The chain and the kit's inverter chain also run at 10 MHz, where the rows
chain_energy_10mhz, chain_energy_buf_1_10mhz, chain_energy_buf_2_10mhz,
chain_low_10mhz and hd_chain_energy_10mhz set the period to 100 ns. The
decks take the data table in periods and scale the time step with the
period, 200 ps at 100 ns. The table below is from the signoff run in .ci/run at commit 11c18af,
which runs both benches at both periods.

.. table:: The chain with buf_1 on stages 1 and 3 and buf_2 on 2 and 4, and the kit chain, at 100 and 10 MHz (fJ per stage and period)

   +-------------------------+------------+------------+-----------+-----------+
   | Figure                  | 100 MHz tt | 100 MHz ss | 10 MHz tt | 10 MHz ss |
   +=========================+============+============+===========+===========+
   | chain.energy_fj         | 19.0       | 21.2       | 8.82      | 8.89      |
   +-------------------------+------------+------------+-----------+-----------+
   | chain.energy_buf_1_fj   | 21.8       | 22.8       | 11.5      | 11.0      |
   +-------------------------+------------+------------+-----------+-----------+
   | chain.energy_buf_2_fj   | 16.1       | 19.6       | 6.12      | 6.79      |
   +-------------------------+------------+------------+-----------+-----------+
   | chain.low_pct (%)       | 10.6       | 10.8       | 4.77      | 7.15      |
   +-------------------------+------------+------------+-----------+-----------+
   | hdchain.energy_fj       | 5.06       | 4.04       | 5.10      | 4.01      |
   +-------------------------+------------+------------+-----------+-----------+

The chain keeps every bit at 10 MHz at both corners. A stage draws 1.7 times
the kit's inverter stage at tt and 2.2 times at ss, against 3.7 and 5.2 times
at 100 MHz, and a buf_2 stage, which drives buf_1, 1.2 and 1.7 times. With
the maximum step forced to 20 ps the 10 MHz chain at tt drew 8.80 fJ against
8.81 fJ, and chain_low read 4.87% against 4.79% (one ngspice run, outside signoff, of the deck
that signoff sim wrote on the tree committed as 9d3f74f). An earlier probe outside the repository on 20
December 2026, with buf_1 on all four stages (H), drew 6.06 fJ at tt and
6.54 fJ at ss.
