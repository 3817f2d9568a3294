=====================
lowtide_shift block
=====================

1 The block
===========

lowtide_shift is a dual-rail shift register of 16 CPAL stages, placed and
routed with OpenROAD on the lowtide7t row. The static input din and its
complement from lowtide__inv_1 enter the first stage on phi1, and the stages
alternate between phi1 and phi2. Stages 1 to 14 are lowtide__cpal_buf_1, and
stages 15 and 16 are lowtide__cpal_buf_2, whose outputs leave the block as
dout and doutb. While din stays high, X of stage 1 peaks at 2.10 V at tt,
above the 1.95 V limit, until the entry cell replaces the inverter
(tests/cases/oxide_input_held_high.sp, a buf_1 with IN held high, run by
tests/test_review_cases.py as an expected failure). lowtide__tie_1 drives
the ports one and zero. The flow adds
lowtide__tap_1 and lowtide__fill_1, so the block holds every row cell of the
library. The netlist is block/lowtide_shift.v, and `make block` runs the flow
(flow/run.py) into build/block.

The ports are listed below.

.. table:: Ports of lowtide_shift

   +-------------+-----------+-------------------------------------------------+
   | Port        | Direction | Function                                        |
   +=============+===========+=================================================+
   | din         | input     | static data; it may change only while phi1 is   |
   |             |           | low, and must be stable from before phi1 rises  |
   |             |           | until phi1 has fallen                           |
   +-------------+-----------+-------------------------------------------------+
   | phi1, phi2  | input     | power-clocks, special nets on met2 spines       |
   +-------------+-----------+-------------------------------------------------+
   | dout, doutb | output    | dual-rail output of stage 16, on phi2           |
   +-------------+-----------+-------------------------------------------------+
   | one, zero   | output    | constants from lowtide__tie_1                   |
   +-------------+-----------+-------------------------------------------------+
   | VPWR, VGND  | inout     | supplies, met4 stripes                          |
   +-------------+-----------+-------------------------------------------------+

Each stage adds half a period of latency, so dout shows din eight periods
later. tests/test_block.py runs tests/cases/lowtide_shift_tb.v on the
source netlist and on the routed netlist (build/block/lowtide_shift_routed.v)
with the library's Verilog models, and checks every stage in every half
period of a 40-bit pattern.

2 Floorplan and supplies
========================

The core is 5 rows of 122 sites (56.12 by 11.90 um) in a die of 67.16 by
16.66 um. The margins are 12 sites at the left and right and one row at the
bottom and top. The rows alternate in flip as usual. Tracks follow the row
template on li1, met1 and met2 (li1 and met2 at x = 0.23 + 0.46k, met1 at
y = 0.17 + 0.34k), and the kit's sky130hd tracks on met3 to met5. tapcell
places lowtide__tap_1 with a distance of 14 um. pdngen draws 0.48 um met1
follow-pins on the rails and 1.6 um met4 stripes at a pitch of 27.14 um,
which carry the supply pins.

3 Phase straps and taps
=======================

phi1 and phi2 are special nets, so the router never treats them as signals.
lowtide/block/phases.py draws their wiring on OpenROAD's database, as special wiring
of those nets:

* a 0.14 um met1 strap centred on local t1 (phi1) and on local t5 (phi2) of
  every row, through the core, with local t1 0.51 um above the row's VGND
  edge whatever the flip;
* a 0.46 um met2 spine in each side margin, phi1 at the left and phi2 at the
  right, joined to each strap of its phase by an M1M2_PR via, with the block
  pin at the lower die edge;
* a phase tap on every CPAL instance: one L1M1_PR via where the PHI pin bar
  crosses the strap of the net on its PHI pin, with the strap widened to
  0.23 um over a 0.29 um landing.

The other strap crosses the PHI bar without a cut. A PHI bar carries no mcon
on t2 or t4 (datasheet, section 3), because a cut there lies 0.17 um from
the tap on t1 or t5, against the 0.19 um of ct.2. The first routed block
failed signoff's DRC at its eight phi1 taps for that reason (a signoff run of the
working tree before commit 4ffc6af), and the CPAL
buffer now joins its PHI bar to the t2 jumper through li1 above t5.

4 Routing and extraction
========================

The signal nets are routed on met1 to met5 by global and detailed routing. The
34 dual-rail nets (din, dinb and every net on IN, INb, OUT or OUTb of a CPAL
cell) take a non-default rule of twice the spacing, to keep the coupling
between rails of opposite phases low.

While one phase is high, the output rails of the other phase's stages float
low, and a wire that rises with the phase can lift them. The coupling is taken
from Magic's hierarchical extraction of the streamed GDS with the kit's rules
(flow/coupling.tcl, the last step of `make block`). In that GDS the straps,
their landings and the phase taps are ordinary wires of phi1 and phi2, and
each instance carries its DEF name as GDS property 61, which Magic reads as
the name of the use. Magic writes each cell's own couplings into the cell's
.ext file and the couplings between the cells and the routing, and between
cells, into the top cell's file. Only the top cell's couplings count, because
a cell's own couplings are already in its extracted netlist and so in the
chain bench.

lowtide.block.coupling reads the top cell's .ext with the routed netlist. For every
CPAL output rail it sums the coupling to every node of the other phase: that
phase's net (straps, landings, taps and the PHI pins), the output rails of the
CPAL cells on that phase and their inner nodes. It prints the largest sum as
coupling.max_ff, the largest part of a sum that goes to the phase net as
coupling.strap_max_ff and the largest single rail-to-rail coupling as
coupling.pair_max_ff. Before reading the figures it checks the extraction.
Its device count must equal the count that LVS of the routed netlist finds
(the devices of each instance's cell in signoff's extracted netlist), and one
instance of each CPAL cell must show the IN-to-OUT coupling of that cell's
extracted netlist within 20%. It also fails when the extraction holds no
coupling between two rails. signoff holds coupling.max_ff to the budget of
0.83 fF (datasheet, section 9) in the row block_coupling of
signoff/lowtide.toml.

OpenRCX still writes build/block/lowtide_shift.spef for timing. It extracts no
special net, so it has no coupling to the straps.

5 Pin access
============

lowtide.block.access reads the routed database in OpenROAD
(lowtide/block/access_dump.py under `openroad -python`) and counts, for every
signal pin of every instance, the access points that OpenROAD's pin access
stored. OpenROAD 26Q2 has no Python or Tcl wrapper for a pin's vector of
access points, so the dump reads it from memory. It refuses any other
OpenROAD version, and it checks every pin's preferred point, which OpenROAD
does return, against the points it read. A point is on the grid when it lies
on the tracks of its layer and of the layer above. A point counts only where
the met1 of its via keeps the kit's 0.14 um from the special wiring (straps,
landings and phase taps) and from the met1 of every cell on another net,
because OpenROAD works out pin access against the cell's own shapes and would
count points under a strap. The check prints access.min_ongrid and
access.utilisation_pct, which the locked rows access_points (at least 2) and
block_utilisation (at least 70%) judge. tests/test_access.py compares the
count of the least pin with one read from the routed DEF and the LEFs through
KLayout's LEF/DEF reader.

6 Figures
=========

The figures below come from `make block` and `signoff run
signoff/lowtide.toml` in .ci/run on a clean clone of commit 11c18af, on
8 cores.

.. table:: lowtide_shift after routing

   +--------------------------------------+-----------------------------------+
   | Figure                               | Value                             |
   +======================================+===================================+
   | instances                            | 18 logic, 14 taps, 98 fills       |
   +--------------------------------------+-----------------------------------+
   | utilisation, taps included           | 83.9% (limit 70%)                 |
   +--------------------------------------+-----------------------------------+
   | least on-grid access points          | 2, on entry/A (limit 2)           |
   +--------------------------------------+-----------------------------------+
   | signal wirelength                    | 241.7 um on 36 nets               |
   +--------------------------------------+-----------------------------------+
   | detailed-route violations            | 0                                 |
   +--------------------------------------+-----------------------------------+
   | signoff routed (DRC and LVS)         | pass                              |
   +--------------------------------------+-----------------------------------+
   | devices in Magic's extraction        | 308, as LVS counts them           |
   +--------------------------------------+-----------------------------------+
   | largest rail coupling to the other   | 1.90 fF (budget 0.83 fF), rail    |
   | phase, outside the cells             | q15b of phi1                      |
   +--------------------------------------+-----------------------------------+
   | of it to the phase net               | 1.88 fF                           |
   +--------------------------------------+-----------------------------------+
   | largest rail-to-rail coupling        | 0.22 fF, q2 and q3b               |
   +--------------------------------------+-----------------------------------+
   | flow run time                        | 25 s, 17 s of it routing          |
   +--------------------------------------+-----------------------------------+

The coupling is set by the straps. Each phi1 OUTb rail runs beside the phi2
strap and takes 1.39 to 1.64 fF from the other phase on buf_1 (1.24 to 1.35 fF
of it from the strap) and 1.90 fF on the buf_2 of stage 15. The phi2 rails
take 0.57 to 1.16 fF and the phi1 OUT rails 0.32 to 0.89 fF. The row
block_coupling fails and stands in signoff/pending. The limit stays, and the
row template or the place of the straps must change. A flat extraction of the
block as built for commit 5aa900f, less the couplings of the cells' own .ext
files, gave the 1.894 fF on q15b that the check gave on that block, and every
other rail agreed within 1e-5 fF (a script run once outside the repository on
20 December 2026).

The flow writes a picture of one routed row to
build/block/lowtide_shift_row.png with KLayout.

.. image:: ../build/block/lowtide_shift_row.png
   :alt: one row of the routed lowtide_shift
