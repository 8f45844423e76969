Floorplan of the drawn core
===========================

The drawn core is sram_core: the 16 by 16 array of sram_cell, the footer and
the clamp. It is drawn by layout/sram_core.tcl in Magic from the kit's device
generators (sky130::sky130_fd_pr__nfet_01v8_draw and its pfet_01v8_hvt twin),
under the ordinary logic rules. ``make layout`` writes
build/layout/sram_core.gds, which is never committed. The column blocks and
the controller stay schematic and are not part of this layout.
signoff/sram_core.toml checks the drawing (DRC in the kit's KLayout deck and
in Magic's full rules, LVS against spice/sram_core.spice) and holds the
source line's rise in a read of one row, and signoff/sram16x16.toml simulates
the extracted core in every bench that holds it.

.. image:: sram_core.png

The picture (scripts/render_layout.py) shows the n-well, diffusion, poly,
local interconnect, metal1 and metal2. Metal3 and metal4 are left out because
they would cover the cells.

Cell
----

The cell is 5.17 by 3.44 um. It holds the two halves of the schematic
(sram_half XL and XR), each a pull-up (pfet_01v8_hvt 0.42/0.35 um), a
pull-down (nfet_01v8 0.64/0.15 um) and an access device (nfet_01v8
0.42/0.15 um). Every device is drawn by the generator with its gate poly
vertical and its gate contact at one end. The right half is the left half
turned by 180 degrees about the cell's centre, so the two pull-downs, the two
access devices and the two pull-ups match in shape and orientation.

The left half has, from left to right: BL on metal2 at the cell's edge, a
column with the access device below the pull-down, and the left pull-up in
the n-well down the cell's middle. The right half is the same turned round,
with BLB at the right edge. Q leaves the left column along the lower part of
the cell on metal1 and climbs to the right pull-up's gate, and QB, its image,
runs along the upper part, so the two cross-couples share metal1 without
meeting. Q and QB are labelled in the cell, so the extracted netlist keeps
the schematic's names (the flat extraction writes xcore.xr3c7_q, which the
DC checks accept beside xcore.xr3c7.q). One cell was extracted and matched
on its own before the array was tiled.

Every cell is an instance named as in the schematic (xr0c0 to xr15c15), row
r at y = 3.44 r um and column c at x = 5.17 c um, all in the same
orientation. Rows meet on their edge rails, which merge.

Metals
------

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Direction
   * - Q, QB, device terminals
     - li1 and metal1
     - inside the cell
   * - BL, BLB (one pair per column)
     - metal2
     - vertical, at the cell's left and right edges
   * - VDD
     - metal2, metal3
     - metal2 down the middle of each column, joined by a metal3 strap
       above row 15
   * - WL (one per row)
     - metal3
     - horizontal, 0.94 um wide, across the cell's middle
   * - VSSV
     - metal1, metal4
     - metal1 strap on every row edge; a via stack per cell and edge up to a
       2.77 um metal4 spine over each column; a metal4 plate under the array
       joins the spines and the footer's drains
   * - VSS
     - li1, metal1 to metal3
     - li1 tie rail on every row edge over the substrate taps, a metal1 bus
       up the array's left edge, and a metal1, metal2 and metal3 bus under
       the footer
   * - FOOT_EN
     - metal2
     - horizontal, between the array and the footer

Footer and clamp
----------------

The footer (nfet_01v8, 60 um wide in the schematic) is drawn as five fingers
of 12 um, laid along x under the array and spread evenly over it. Each
finger's drain row is stacked from metal1 to the metal4 plate along its whole
length, its source row sits on a metal1 plate down to the VSS bus, and its
gate contact at the finger's right end rises to the FOOT_EN bus. LVS merges
the parallel fingers.

The fingers are wide on purpose. The kit's nfet_01v8 model is binned by
width, and below 7 um the off current per um is several times higher. At tt,
85 C and 0.4 V across it, sixteen fingers of 3 um leak 216 pA where one
48 um device leaks 38 pA, and the first drawing with a 3 um finger under each
column lowered V_SL in the leak bench from 424 mV to 180 mV.

The clamp's two diode-connected nfet_01v8 (0.42/0.15 um each, in series from
VSSV through MID to VSS) sit side by side under column 0, left of the footer.
Each gate is joined to its drain in local interconnect. MID is an inner net
of sram_footer and is not a port.

Wells and ties
--------------

Each column's n-well runs the whole height of the array. Every cell has an
n-tap under its left pull-up, joined to that pull-up's source, and its image
above the right pull-up. Every cell also has two p-taps on its VSS tie rails,
and a p-tap strip runs under the footer and the clamp. The core's NMOS
bodies and the footer's body are the substrate, which is VSS, as in the
schematic. VSSV touches the substrate only through its junctions.

Ports
-----

Every port is labelled on metal in the top cell, in the schematic's order
(spice/sram_core.spice).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - BL0 to BL15, BLB0 to BLB15
     - metal2
     - top edge, above the VDD strap
   * - WL0 to WL15
     - metal3
     - left edge
   * - FOOT_EN
     - metal2
     - the bus above the footer
   * - VSSV
     - metal4
     - the plate under the array
   * - VDD
     - metal3
     - the strap above row 15
   * - VSS
     - metal1
     - the bus up the left edge

Source line in a read
---------------------

The plan gives the source line 60 mV in a read of one row at ff, 1.98 V. Its
analog row (benches/core_read.sp) reads row 0 of the extracted core with the
footer on and every bit line held near VDD through 2 kohm, and measures VSSV
at the port.

.. list-table::
   :header-rows: 1

   * - Corner
     - Row current, mA
     - VSSV at the port, mV
   * - tt
     - 1.96
     - 25.2
   * - ss_cold
     - 1.32
     - 16.5
   * - ff_hot
     - 2.69
     - 38.5

Note that the extraction is capacitance only, as the tool notes ask. It
lumps VSSV into one node at the footer's drains, so the figure above is the
footer's channel alone. It cannot see the contacts, vias and straps between
a reading cell and the footer, nor the VSS bus behind the footer, and it
cannot show a difference between the near and the far cell. We estimate that
share by hand from the drawn geometry, with the resistances of the kit's
Magic technology file (licon on n-diffusion 185 ohm a cut, mcon 9.3, via
4.5, via2 and via3 3.41 ohm; metal1 and metal2 0.125, metal3 and metal4
0.047 ohm per square). At ff_hot each column carries about 170 uA.

.. list-table::
   :header-rows: 1

   * - Part
     - Resistance
     - Rise at ff_hot, mV
   * - footer contacts: per finger 35 licons and 33 mcons on each side and
       29 to 37 vias of each kind to metal4, five fingers in parallel
     - 2.3 ohm
     - 6.2
   * - VSS bus under the footer, 83.7 um of three 1 um metals, fed from its
       left end
     - 2.2 ohm end to end
     - 3.0 at most
   * - strap stacks (via, via2, via3, one cut each) next to the reading cell
     - about 8 ohm a column
     - 1.3
   * - metal4 spines (55 um of 2.77 um) and the plate under the array
     - under 1 ohm a column
     - 0.3
   * - total
     -
     - about 11

With the footer's 38.5 mV this leaves about 49 mV at the far cell against
60 mV. The first drawing had the schematic's 48 um footer, which gave
47.9 mV at ff_hot on its own and left no room for the wiring. The footer was
widened to 60 um, so that its channel takes about 40 mV and the wiring 20 mV.
The wider footer's own effect on the sleep ratio is small. On the schematic
the leak bench at tt, 85 C gives 0.165 with the 60 um footer (V_SL 391 mV),
against 0.154 with 48 um.

Inside the reading cell, the pull-down's source passes two licons and one
mcon (about 104 ohm), which raise that cell's own source by about 17 mV at
ff_hot. This acts as source degeneration on the one cell being read. It
weakens its read current a little and does not reach the other cells'
VSSV. No resistance extraction of the row was run.

Junctions
---------

Each generator device has its own diffusion with contacted ends 0.29 um
long, and no diffusion is shared between devices. Every source and drain
junction therefore has about twice the area and four times the sidewall
(away from the gate) of the schematic's estimates in spice/sram_cell.spice,
which assume shared 0.14 um strips. At 85 C these junctions set much of the
array's current. The leak bench on the extracted core at tt, 85 C gives a
sleep ratio of 0.353 and V_SL of 217 mV, against 0.154 and 424 mV on the
schematic. The same extracted netlist with the schematic's junction areas
and perimeters written into its devices gives 0.152 and 392 mV, so the
junctions account for the whole difference. Written in one kind of device
at a time, the schematic's values give 0.243 for the pull-downs alone (0.295
for their VSSV side, 0.302 for their storage-node side), 0.283 for the access
devices alone and 0.357 for the pull-ups alone, so the pull-downs' junctions
matter most. The sleep ratio (at most 0.25) is not met by the drawn core. A cell with shared diffusions (pull-down
sources shared with the mirrored neighbouring column, access contacts on the
bit line shared with the mirrored neighbouring row) would bring the
junctions back to the estimates, at the cost of giving up the single cell
orientation.

Size
----

The core is 83.7 by 59.7 um. Signoff gives sram_core.area_um2 = 5016 um2,
16 um2 over the plan's target of 5,000 um2. The array is 82.7 by 55.0 um
(4,550 um2). The footer and clamp row takes 2.9 um under it and the VDD strap
and port stubs 1.8 um above it.

Review of the floorplan
-----------------------

The floorplan had one fresh review before it was drawn. Its findings and how
the drawing answers them:

.. list-table::
   :header-rows: 1

   * - Finding
     - Answer in the drawing
   * - The source line's wiring had no share of the 60 mV read budget, and a
       capacitance-only extraction lumps VSSV into one node.
     - VSSV goes from every row strap to a metal4 spine over each column and
       a metal4 plate to the footer. The wiring share is estimated by hand
       above (about 11 mV at ff_hot), the footer is widened from 48 to 60 um
       so that its channel takes about 40 mV, and what the extraction cannot
       see is stated. No resistance extraction was run.
   * - An exact mirror about the vertical centre line shorts Q to QB.
     - The right half is the left half turned by 180 degrees about the cell
       centre. One cell was extracted and matched before tiling.
   * - A 4.0 um cell is below the rule sum.
     - The pitch is taken from the drawn cell, 5.17 by 3.44 um. The core is
       5,016 um2.
   * - The 16 VDD columns were never joined.
     - A metal3 strap above row 15 takes every column's metal2 line through
       a via2, and the VDD port is on it.
