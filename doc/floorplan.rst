Floorplan of the drawn core
===========================

The drawn core is sram_core: the 16 by 16 array of sram_cell, the footer and
the clamp. It is drawn by layout/sram_core.tcl in Magic from the kit's device
generators (sky130::sky130_fd_pr__nfet_01v8_draw and its pfet_01v8_hvt twin),
under the ordinary logic rules. The column blocks and the controller stay
schematic and are not part of this layout.

Cell
----

The cell is drawn once and tiled. It holds the two halves of the schematic
(sram_half XL and XR), each a pull-up (pfet_01v8_hvt 0.42/0.35 um), a
pull-down (nfet_01v8 0.64/0.15 um) and an access device (nfet_01v8
0.42/0.15 um). The right half is the left half mirrored about the cell's
vertical centre line, so the two pull-downs, the two access devices and the
two pull-ups match in shape and orientation (gate poly in the same direction,
the same diffusion edges towards the centre).

Across the cell, from left to right: BL, the left access and pull-down, the
shared n-well with both pull-ups, the right pull-down and access, BLB. The
two storage nodes Q and QB cross over the n-well in local interconnect (li1)
and metal1 and are labelled Q and QB in the cell, so that the extracted
netlist keeps the schematic's names (xr3c7.q).

Every cell is an instance named as in the schematic (xr0c0 to xr15c15), row r
at y = r times the cell height and column c at x = c times the cell width.
Odd rows are mirrored top to bottom so that neighbouring rows share their
VSSV strap and their substrate ties.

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
     - vertical, over the whole column
   * - VDD (pull-up sources and the n-well tie)
     - metal2
     - vertical, down the centre of each column over the n-well
   * - WL (one per row)
     - metal3
     - horizontal, contacted to both access gates of every cell of the row
   * - VSSV (pull-down sources)
     - metal3
     - horizontal, one strap a row (shared by a mirrored pair of rows),
       joined at the array's edge
   * - VSS (substrate ties)
     - metal1
     - horizontal, one a row pair, joined at the edge

The VSSV straps of all rows end on one vertical metal4 bus at the array's
left edge, which runs down to the footer. VSS straps end on a metal2 bus at
the right edge, which runs down to the footer's and clamp's sources.

Footer and clamp
----------------

The footer (nfet_01v8, 48/0.15 um in the schematic) is drawn as fingers in a
row along the bottom edge of the array, for example 16 fingers of 3 um, with
drains on VSSV and sources on VSS. Its gate is the port FOOT_EN. The finger
count and width are the drawing's choice, as long as the total width is the
schematic's, since LVS merges parallel fingers.

The clamp's two diode-connected nfet_01v8 (0.42/0.15 um each, in series from
VSSV through MID to VSS) sit side by side at the end of the footer row, with
their gates on their drains. MID is an inner net of the footer and is not a
port.

Wells and ties
--------------

Each column's n-well runs the whole height of the array and is tied to VDD by
an n-tap at every row pair. The p-substrate is tied to VSS by p-taps at every
row pair and around the footer. The core's NMOS bodies and the footer's body
are the substrate, which is VSS, as in the schematic. VSSV never touches the
substrate, because two grounds that both tap it are shorted.

Ports
-----

Every port is labelled on metal in the top cell: BL0 to BL15 and BLB0 to BLB15
on metal2 at the top edge, WL0 to WL15 on metal3 at the left edge, and
FOOT_EN, VSSV, VDD and VSS on the footer row. The port order is the
schematic's (spice/sram_core.spice).

Size
----

The plan's target is at most 5,000 um2 for the core. A cell of about
4 by 3.3 um gives an array of about 64 by 53 um, 3,400 um2, and the footer
row adds about 64 by 6 um.
