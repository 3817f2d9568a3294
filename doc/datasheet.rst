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
transistors, with nfet_01v8 for NMOS and pfet_01v8_hvt for PMOS at a gate
length of 0.15 um. Cascaded CPAL stages run on two non-overlapping trapezoidal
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
       cell width
   * - Implants (logic cells)
     - nsdm below y = 0.975 and psdm above y = 1.245, each reaching 0.19 into
       the mirrored row (in the CPAL buffer, nsdm below 0.78 and psdm above
       1.60, which leaves room for gate contacts between them)
   * - Implants (tap cell)
     - psdm from 0.19 to 0.865 and nsdm from 1.355 to 2.19
   * - Gate keep-out
     - 0.235 from the lower and upper cell edges
   * - NMOS diffusion
     - y = 0.235 to 0.85, and at most to 0.81 under a gate contact
   * - PMOS diffusion
     - y = 1.37 to 2.145, and at least from 1.405 under a gate contact
   * - Gate contacts
     - y = 1.085 between the device rows of a static cell, at 0.93 to 1.80 in
       the CPAL buffer
   * - Largest finger
     - NMOS 0.615, PMOS 0.775
   * - Cell met1
     - rails only, plus short jumpers on t2 to t4 listed as OBS

The gate keep-out, not the diffusion spacing, limits the device rows at the
cell edges. It is the poly.8 end cap (0.13) plus half of poly.2 (0.105) to the
gate of the mirrored row. Devices wider than the largest finger are folded.
P1 and P2 of the CPAL buffer (0.84 um each) take two fingers, as do N5 and
N6.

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
     - INb
     - input
     - 0 (0.23)
     - t2, t3, t4
   * - lowtide__cpal_buf_1
     - IN
     - input
     - 3 (1.61)
     - t2, t3, t4
   * - lowtide__cpal_buf_1
     - OUT
     - output
     - 7 (3.45)
     - t2, t3, t4
   * - lowtide__cpal_buf_1
     - PHI
     - input
     - 8 (3.91)
     - t1 to t5
   * - lowtide__cpal_buf_1
     - OUTb
     - output
     - 13 (6.21)
     - t2, t3, t4

4 Cells
=======

The cells drawn so far are listed below with their size. A site is 0.46 um
wide and all cells are 2.38 um high. The figures come from the signoff run of
the commit named in the table caption.

.. table:: from signoff run signoff/lowtide.toml at commit 2133325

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
   | lowtide__cpal_buf_1 | CPAL buffer         | 15    | 6.90       | 16.422     |
   +---------------------+---------------------+-------+------------+------------+

The kit's nearest cells set the area goals. lowtide__inv_1 comes in at
3.2844 um2 against 3.7536 um2 for sky130_fd_sc_hd__inv_1. lowtide__cpal_buf_1
misses its goal of 15.0144 um2 (sky130_fd_sc_hd__dlxtp_1) by 9.4%, as section 5
explains, and stands in signoff/pending.

5 CPAL buffer floorplan
=======================

The NMOS row of the buffer holds three strips that share no net: B with N4 and
N3, A with N2 and N1, and C with N5, N7, N8 and N6 in that order. P1 sits over
N5 and P2 over N6, each as two fingers of 0.42 um, so the N7/N8 pair in the
middle of C has no PMOS above it. The devices and their placement are listed
below, with x in um from the left cell edge.

.. list-table:: CPAL buffer devices
   :header-rows: 1
   :widths: 14 22 64

   * - Device
     - Size (um)
     - Placement
   * - N4, N3
     - 0.42 each
     - strip B, drains on Y at x = 0.69
   * - N2, N1
     - 0.42 each
     - strip A, drains on X at x = 2.07
   * - N5
     - 2 x 0.42
     - strip C, source PHI at x = 3.91, drains OUT at 3.45 and 4.34
   * - N7, N8
     - 0.42 each
     - strip C, common source VGND at x = 4.83
   * - N6
     - 2 x 0.42
     - strip C, source PHI at x = 5.82, drains OUTb at 5.39 and 6.25
   * - P1
     - 2 x 0.42
     - over N5, gates joined to N7 below the PMOS row
   * - P2
     - 2 x 0.42
     - over N6, gates joined to N8 below the PMOS row

The OUT and OUTb drains and the PHI sources of C are tied from the NMOS to the
PMOS row by full-height li1 columns, and the latch gates of N7 and N8 reach
them with two gate contacts in steps (OUTb at y = 0.93, OUT at 1.47). The X and
Y gates of N5 and N6 are joined by poly just above the NMOS row and contacted
outside strip C, X in the gap between A and C and Y at the right cell edge.
Three met1 jumpers complete the wiring: t2 ties the two drains of each output
and the two contacts of each input, t3 ties the two PHI columns, and t4 carries
Y from strip B to its gate contact.

The NMOS row alone needs 13 sites at the contacted gate pitch, which the lowtide
plan counted in its area target. Thirteen sites leave no room for the N7/N8
gate contacts, which must sit 0.34 um from any li1 column of another net,
while the PHI bar, both output drains and the PMOS sources all need full-height
columns. The layout as drawn spends 0.115 um on the N7/N8 pair, 0.43 um on the
X contact between strips A and C and 0.32 um on the Y contact at the right
edge, and lands on 15 sites.
