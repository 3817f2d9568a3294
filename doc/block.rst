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
dout and doutb. lowtide__tie_1 drives the ports one and zero. The flow adds
lowtide__tap_1 and lowtide__fill_1, so the block holds every row cell of the
library. The netlist is block/lowtide_shift.v, and `make block` runs the flow
(flow/run.py) into build/block.

The ports are listed below.

.. table:: Ports of lowtide_shift

   +-------------+-----------+-------------------------------------------------+
   | Port        | Direction | Function                                        |
   +=============+===========+=================================================+
   | din         | input     | static data, sampled while phi1 is low          |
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
flow/phases.py draws their wiring on OpenROAD's database, as special wiring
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
failed signoff's DRC at its eight phi1 taps for that reason, and the CPAL
buffer now joins its PHI bar to the t2 jumper through li1 above t5.

4 Routing and extraction
========================

The signal nets are routed on met1 to met5 by global and detailed routing. The
34 dual-rail nets (din, dinb and every net on IN, INb, OUT or OUTb of a CPAL
cell) take a non-default rule of twice the spacing, to keep the coupling
between rails of opposite phases low. OpenRCX extracts the routed block with
the kit's sky130hd rules, and lowtide.coupling reads its SPEF. For every
output rail of a CPAL cell it sums the coupling to the output rails of the
other phase, which rise while the rail floats low, and prints the largest sum.
signoff holds it to the coupling budget of 5 fF (datasheet, section 9) in the
row block_coupling of signoff/lowtide.toml. OpenRCX extracts no special net,
so coupling to the straps themselves is not in the figure. That gap stands in
signoff/pending as release:bench:block_coupling_straps.

5 Pin access
============

lowtide.access reads the routed database in OpenROAD and counts, for every
signal pin of every instance, the access points of type OnGrid that OpenROAD's
pin access stored. A point counts only where the met1 of its via keeps the
kit's 0.14 um from the special wiring (straps, landings and phase taps) and
from the met1 of every cell on another net. OpenROAD works out pin access
against the cell's own shapes and would count points under a strap. The check
prints access.min_ongrid and access.utilisation_pct, which the locked rows
access_points (at least 2) and block_utilisation (at least 70%) judge.
tests/test_access.py compares the count of the least pin with one read from
the routed DEF by crossing the pin's li1 with the tracks.

6 Figures
=========

The figures below come from `make block` and `signoff run
signoff/lowtide.toml` at commit 4ffc6af, on 8 cores; .ci/run repeated them at
50f876c.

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
   | largest rail coupling to the other   | 0.059 fF (budget 5 fF), rail q14  |
   | phase                                | of phi2                           |
   +--------------------------------------+-----------------------------------+
   | flow run time                        | 41 s, 33 s of it routing          |
   +--------------------------------------+-----------------------------------+

The flow writes a picture of one routed row to
build/block/lowtide_shift_row.png with KLayout.

.. image:: ../build/block/lowtide_shift_row.png
   :alt: one row of the routed lowtide_shift
