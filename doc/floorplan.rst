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

The cell is 4.83 by 3.37 um. It holds the two halves of the schematic
(sram_half XL and XR), each a pull-up (pfet_01v8_hvt 0.42/0.35 um), a
pull-down (nfet_01v8 0.64/0.15 um) and an access device (nfet_01v8
0.42/0.15 um). The right half is the left half turned by 180 degrees about
the cell's centre, so the two pull-downs, the two access devices and the two
pull-ups match in shape and orientation.

The pull-down and the access device of a half are painted by hand on one
horizontal n-diffusion strip with vertical gates. From the cell's side
inwards the strip holds the VSSV end, the pull-down's gate, the storage
node, the access gate and the bit-line end:

.. list-table::
   :header-rows: 1

   * - Region
     - Length along the strip, um
     - Width, um
     - Contacts
   * - VSSV end, centred on the cell's side
     - 0.29, half of it in each column
     - 0.64
     - two licons and one mcon, shared with the neighbouring column
   * - pull-down gate
     - 0.15
     - 0.64
     - poly run to the pull-up's gate
   * - storage node
     - 0.33
     - 0.64 for 0.25 um, then 0.42
     - one licon and one mcon for both devices
   * - access gate
     - 0.15
     - 0.42
     - poly contact above the strip
   * - bit-line end
     - 0.29
     - 0.42
     - one licon, via to the bit line above it

The storage node's region is no shorter because the kit's rules want
0.25 um of diffusion past the pull-down's gate at its full width, and
0.075 um between the access gate's end cap and that wider part. The
pull-down's gate poly runs down past the strip and across under it to the
pull-up's gate, as in the usual 6T cell. The pull-ups come from the kit's
generator, without a gate contact of their own.

The left half sits in the lower part of the cell: the strip at the cell's
left side, the access gate's contact above it with local interconnect to the
word-line stack on the cell's side, the gate run under it, and the left
pull-up in the n-well down the cell's middle. Q leaves the storage node's
contact downwards, runs along the bottom of the cell on metal1, takes the
left pull-up's drain on the way and climbs on the right to a poly contact on
the right half's gate run. QB, its image, runs along the top, so the two
cross-couples share metal1 without meeting. Q and QB are labelled in the
cell, so the extracted netlist keeps the schematic's names (the flat
extraction writes xcore.xr3c7_q, which the DC checks accept beside
xcore.xr3c7.q).

Every cell is an instance named as in the schematic (xr0c0 to xr15c15), row
r at y = 3.37 r um and column c at x = 4.83 c um. Even columns hold
sram_cell and odd columns its mirror image sram_cell_m, so that every two
neighbouring columns meet on a shared VSSV end. In an odd column BLB is on
the left. All rows have the same orientation and meet on their edge rails,
which merge.

The bit-line ends are not shared. Sharing them between mirrored rows needs
the bit-line end on the row's edge, so the access device's gate would have
to run horizontally. With the VSSV end on the column's side that gives an
L-shaped strip whose corner adds more to the storage node than the shared
bit-line end saves.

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
     - vertical, over the bit-line ends, 0.92 um in from the cell's sides
   * - VDD
     - metal2, metal3
     - metal2 down the middle of each column, joined by a metal3 strap
       above row 15
   * - WL (one per row)
     - metal3
     - horizontal, 1.16 um wide, across the cell's middle, with a via
       stack on each of the cell's sides
   * - VSSV
     - metal1, metal4
     - metal1 from each shared strip end to the strap on every row edge; a
       via stack per cell and edge up to a 2.13 um metal4 spine over each
       column; a metal4 plate under the array joins the spines and the
       footer's drains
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
n-tap under its left pull-up, joined to that pull-up's source in local
interconnect, and its image above the right pull-up. Every cell also has two p-taps on its VSS tie rails,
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
   * - VSS bus under the footer, 78.2 um of three 1 um metals, fed from its
       left end
     - 2.1 ohm end to end
     - 2.8 at most
   * - strap stacks (via, via2, via3, one cut each) next to the reading cell
     - about 8 ohm a column
     - 1.3
   * - metal4 spines (54 um of 2.13 um) and the plate under the array
     - about 1.2 ohm a column
     - 0.3
   * - total
     -
     - about 11

With the footer's 38.5 mV this leaves about 50 mV at the far cell against
60 mV. The first drawing had the schematic's 48 um footer, which gave
47.9 mV at ff_hot on its own and left no room for the wiring. The footer was
widened to 60 um, so that its channel takes about 40 mV and the wiring 20 mV.
The wider footer's own effect on the sleep ratio is small. On the schematic
the leak bench at tt, 85 C gives 0.165 with the 60 um footer (V_SL 391 mV),
against 0.154 with 48 um.

Inside the reading cell, the pull-down's source passes the shared VSSV end's
two licons and one mcon (about 102 ohm). When both neighbouring cells read
through the same end, this raises each one's source by about 35 mV at
ff_hot. This acts as source degeneration on the cells being read. It weakens
their read current and does not reach the other rows' VSSV. Against the
first drawing the read current now passes contacts twice on its way instead
of four times, because it no longer leaves the diffusion at the storage
node. No resistance
extraction of the row was run.

Junctions
---------

At 85 C the source and drain junctions set much of the array's current, so
the cell shares its diffusions. The first drawing gave every device its own
diffusion with contacted ends 0.29 um long, about twice the junction area
and four times the sidewall away from the gate of the schematic's estimates
in spice/sram_cell.spice. Its extracted core gave a sleep ratio of 0.353 in
the leak bench at tt, 85 C. Writing the schematic's junctions into that
netlist gave 0.152, the pull-downs alone 0.243, the access devices alone
0.283 and the pull-ups alone 0.357.

The extraction of the present cell gives these junctions for each half
(areas in um2, perimeters in um):

.. list-table::
   :header-rows: 1

   * - Junction
     - Extracted
     - Schematic
   * - pull-down, VSSV end (shared)
     - 0.0928, 0.93
     - 0.0896, 0.92
   * - pull-down, storage node
     - 0.0968, 0.97
     - 0.0896, 0.92
   * - access device, storage node
     - 0.0968, 0.97
     - 0.0588, 0.70
   * - access device, bit-line end
     - 0.1218, 1.42
     - 0.0588, 0.70
   * - pull-up, drain and source
     - 0.1218, 1.42
     - 0.1218 and 0.0588

Magic splits the shared storage node between its two devices. The leak
bench on the extracted core gives:

.. list-table::
   :header-rows: 1

   * - Corner at 85 C
     - Sleep ratio
     - V_SL, mV
     - Sleep, nA
     - Active, nA
   * - tt
     - 0.229
     - 354
     - 0.456
     - 1.989
   * - fs_hot
     - 0.716
     - 135
     - 0.414
     - 0.579
   * - ss_cold
     - 0.579
     - 173
     - 0.441
     - 0.761

The limit (at most 0.25 at tt, 85 C) is met. The schematic gives 0.165 there.
More than half of the rest is the access device's bit-line end: the same
extracted netlist with half that junction written in (a bit-line end shared
between two rows) gives 0.192. The storage node is held above the
schematic's estimate by the rules named under Cell.

Size
----

The core is 78.5 by 58.6 um. Signoff gives sram_core.area_um2 = 4612 um2,
under the plan's target of 5,000 um2. The array is 77.3 by 53.9 um
(4,167 um2). The footer and clamp row takes 2.9 um under it and the VDD strap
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
     - The pitch is taken from the drawn cell, 4.83 by 3.37 um. The core is
       4,612 um2.
   * - The 16 VDD columns were never joined.
     - A metal3 strap above row 15 takes every column's metal2 line through
       a via2, and the VDD port is on it.
