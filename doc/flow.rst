Controller flow
===============

The controller (rtl/sram_ctrl.sv) goes through the stock OpenROAD flow scripts
on the sky130hd platform: synthesis, floorplan, placement, clock tree, routing
and the final extraction and timing. The routed netlist that comes out is the
controller that the macro simulates at transistor level, so every fan-out
buffer, clock buffer and hold cell that the flow adds is in the SPICE runs as
well.

``make flow`` runs the flow in build/flow and prints its figures. The flow bench
of signoff/sram16x16.toml runs the same script (scripts/flow_bench.py) in its
own run folder. ``make ctrl`` runs it once more in build/ctrl/flow and converts
the final netlist, through scripts/import_ctrl.tcl and scripts/netlist.py, to
build/ctrl/sram_ctrl.spice and build/ctrl/sram_ctrl.v. The SPICE netlist is
committed as spice/sram_ctrl.spice and held to the build by its rebuilt entry.
The flow uses two cores and a fixed router seed, and three runs on this machine
gave identical final netlists.

Settings
--------

The flow's own files are in flow/.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Corners
     - slow (ss_100C_1v60), cold (ss_n40C_1v60) and fast (ff_n40C_1v95),
       all three repaired
   * - Clock
     - CLK, 10 ns, 0.1 ns uncertainty
   * - Derate
     - 5 % early and late, on cells and nets
   * - Slack margins
     - 0.1 ns for setup and for hold
   * - Maximum fan-out
     - 10
   * - Port buffers
     - none (DONT_BUFFER_PORTS)
   * - Utilisation
     - 40 % of the core, placement density 0.65
   * - Clock tree
     - clkbuf_1 and clkbuf_2 only (root clkbuf_2), no dummy loads, no
       latency balancing between gated and ungated trees
   * - Threads and seed
     - NUM_CORES 2, OR_SEED 1

The kit cells that the RTL instantiates (the clock gates, the word-line, write,
sense and precharge drivers, the write-data buffers, the Q latches and the
footer gate) drive the array and must reach the macro as written. A dont_touch
on them would also stop the resizer from buffering the nets that load them, so
instead the flow runs without timing-driven placement and without buffer
removal, and the script checks that every one of them is in the final netlist
with its own master. A run that loses or resizes one fails.

Constraints
-----------

Port delays count from the mean clock arrival at the registers, using
at_mean_arrival from the sign-off command's SDC helpers. Before the tree this is
the ideal clock. After clock tree synthesis the SDC is read again and timing is
repaired against the tree (SKIP_CTS_REPAIR_TIMING with flow/post_cts.tcl). The
budgets follow the slot protocol. Requests (CEN, WEN, A, D) arrive 0.5 to 2 ns
after the rising edge. PRE_N_FAR returns 0.2 to 1.5 ns after the falling edge
that starts P1. Every output is due 2 ns before the next rising edge, so that a
word line leaves most of its phase to the cell. The outputs carry estimated
loads (WL 25 fF, WE 30 fF, SAE 50 fF, PRE_N and FOOT_EN 100 fF, others 10 fF).

The word lines and WE rise in P1, the half cycle from the falling edge to the
next rising edge, and each is timed against both ends of it. A path launched at
the falling edge (the ring flop ring_f, and PRE_N_FAR) must reach the port 2 ns
before the rising edge that ends P1, which is the rising-edge budget above. A
path launched at the slot boundary (the address flops through the decoder, and
access and write) must reach the port 2 ns before the falling edge that starts
P1. This second budget comes from an output delay on WL[15:0] and WE against
the falling edge (``-clock_fall -add_delay``, 2.0 ns maximum, 0.0 ns minimum).
We keep the same 2 ns outside at both edges. Without the falling-edge check a
row select that is still moving when the row gate rises would pass the timer,
because the rising edge alone gives it the whole period. In silicon the old
word line would then pulse while the write drivers already carry the next
word's data, and overwrite the old word.

The cold slow corner is timed as well, because at 1.6 V the kit's cells can be
slower at -40 C than at 100 C. The path from PRE_N_FAR to the word lines was the
one that broke there. It first ran through a three-input gate, the row gate
buffer and a fan-out buffer that the flow added for its 17 loads, and missed by
0.19 ns at the cold corner. The RTL now gates PRE_N_FAR in the row gate
drivers themselves: two sky130_fd_sc_hd__and2_4 cells take ``phase1 & access``
and PRE_N_FAR, and drive nine loads (WL0 to WL7 and WE) and eight loads (WL8 to
WL15). The late input then passes two cells on its way to a word line, and no
net needs a fan-out buffer.

RST_N and SLEEP are false paths. Both pass two-flop synchronisers, and SLEEP
reaches the footer and the clock gate enable without a clock on purpose. The Q
latches are opened by a decoded phase, not by a clock, so the timer leaves their
16 gates unclocked and SO to Q unconstrained. That path is timed at transistor
level by the read and macro benches.

Clock tree
----------

The CLK pin drives only the sleep gate (sky130_fd_sc_hd__dlclkp_1). Its output
clocks the eight flops that must see every period (the reset and SLEEP
synchronisers, the ring and the two late flops) and two more dlclkp_1. The
boundary gate is enabled by phase3 and gives one edge a slot, at the boundary,
to ready, draining, asleep, access, write and the address. The data gate is
enabled by an accepted write and gives the 16 write-data flops one edge a
write. Each gate's latch takes its enable while CLK is low, and phase3 settles
just after the falling edge that starts P3.

The clock tree synthesis runs with our own arguments (``CTS_ARGS``). With its
defaults the flow built the tree of clkbuf_8 and clkbuf_16, and balanced the
gated trees' latency against the ungated one with a chain of delay buffers in
front of the ungated flops, every one of them switching at 100 MHz. We allow
only clkbuf_1 and clkbuf_2 and turn the balancing and the dummy loads off. Each
of the three clock nets then gets a root and two leaves of clkbuf_2.

The requests reach their flops through two gates and two tree levels. Against
the window above alone, which counts from the mean arrival at the registers,
the timer then asked for A to be held 1.74 ns after the CLK pin's rising edge
at ss_n40C_1v60. A second minimum input delay on the requests, 0.3 ns against
the CLK pin itself, makes the resizer delay every request path (51
dlygate4sd3_1 in all, most of them in chains from the request pins), so that a
request may change 0.3 ns after the pin's rising edge at every corner the flow
times. On transistors D needs more at ss_cold, where the delay cells are
faster than the kit's Liberty gives them; the datasheet's window (Access
slots) holds the hold bench's figure.

Corner report
-------------

flow/corner_report.tcl runs after the final report, on the extracted
parasitics, and writes 6_corner_slack.rpt. For each corner it gives the Liberty
file that the corner was timed with, the derate factors that the timer held,
and the worst setup and hold slacks:

.. code-block:: text

   corner cold
   liberty /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
   derate early cell 0.9500 net 0.9500
   derate late cell 1.0500 net 1.0500
   worst slack max 0.3608
   worst slack min 0.3848

The timer has no query for the Liberty of a scene, so the script reads the
operating point that the delay report of the clock gate's CLK to GCLK arc uses
at that corner and names the one Liberty file whose default operating
conditions match it. The derates are read back from the timer's own
constraints, written with write_sdc for the corner's mode to
6_corner_CORNER.sdc. Where rise and fall or clock and data factors differ, the
weakest is printed (the highest early factor, the lowest late one), and a
factor that was never set prints as 1. The parsing is in flow/corner_derate.tcl,
which the unit tests run in tclsh.

scripts/flow_bench.py refuses the report, and prints no figure, when a corner
lacks its Liberty line or either derate line, when a line is garbled or
repeated, when a corner was timed with any Liberty other than its own, or when
a factor is weaker than 0.95 early or 1.05 late on cells or on nets. It prints
each corner's Liberty and derates beside the slacks.

Results
-------

The figures below come from ``make ctrl`` on the RTL with the gated boundary
and data clocks, which runs the flow bench's script in build/ctrl/flow. Two
runs of the same sources gave the same netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - cold
     - fast
   * - Setup slack, ns
     - 0.547
     - 0.361
     - 1.149
   * - Hold slack, ns
     - 0.597
     - 0.385
     - 0.114
   * - Routing violations (DRC and antenna)
     - 0
     - 0
     - 0

The worst setup paths were read from the final database, with its extracted
parasitics, in an OpenROAD session of our own.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst path to WL or WE
     - Slack, ns
   * - slow
     - access flop, row gate, WE, against the falling edge
     - 0.55
   * - cold
     - address[2] flop, decoder, WL[4], against the falling edge
     - 0.36
   * - fast
     - PRE_N_FAR, row gate, WE, against the rising edge
     - 1.15

At both slow corners the falling-edge check is the binding one. The worst
hold figure is the D pin of the reset synchroniser's second flop at the fast
corner (0.114 ns).

The routed netlist holds 246 cells (2,678 transistors). It contains the three
clock trees, hold buffers, fan-out buffers on reset_n and the Q latches' gate,
and the kit cells of the RTL. No net drives more than ten inputs, but for the
clock nets. scripts/netlist.py adds each net's total capacitance from the
flow's extraction (6_final.spef, 288 nets, coupling included) to the SPICE
netlist as a capacitor to VSS.

In the macro
------------

None of the transistor-level runs below was repeated on the netlist with the
access gate or with the gated boundary and data clocks. The mixed-mode
controller now holds 114 cells as transistors and 134 in the logic, two of
them copies. The request pins' hold buffers in front of the address registers
are transistors with them.

The macro's first 600 ns (the refine deck, with the macro bench's solver
options) was run once at tt on the netlist before the half-cycle change (one
row gate buffer and a fan-out buffer). It read all nine words that it samples
right, RDY rose at 55.66 ns, and the run took 1,204 s of CPU time. That run and
the refinement of the solver options at sf_cold and fs_hot were not repeated
on the present netlist.

All-transistor reference
------------------------

The mixed-mode macro bench (the controller's flops in Icarus) is compared with
an all-transistor run of the same stimulus. benches/macro_reference.sp is that
run: the macro's first 600 ns at the tight options of the refinement (bypass
off, default trtol, 50 ps step), on the extracted core and the routed
controller with the half-cycle changes. It writes CLK, RDY, PRE_N, PRE_N_FAR,
WE, SAE, WL0 to WL15, Q and the 16 row selects to reference.txt. The row selects
are the decoder outputs at the word-line drivers' inputs
(xdut.xctrl.row_select_0_ to row_select_15_ in spice/sram_ctrl.spice).
``make reference`` runs it at ss_cold, sf_cold and fs_hot and reads each file
with scripts/row_select_timing.py. For each access the script gives the time
from the last row select settling (back within 10 % of VDD of its level as the
word line falls) to the word line crossing half VDD, counted from the end of
the previous access.

The three runs below used the deck and netlist of commit cb56874, with
``signoff sim signoff/sram16x16.toml reference --corner CORNER -j 1 --out
build/flow/ref_CORNER``, at most two at a time, because the machine ran short
of memory and earlier attempts were stopped. Each window holds 16 writes and
10 reads.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - sf_cold
     - fs_hot
   * - CPU time (user and system), s
     - 1,219
     - 1,445
     - 1,097
   * - Last row select settled before WL rose, worst write, ns
     - 5.344
     - 5.223
     - 5.295
   * - The same, worst read, ns
     - 5.353
     - 5.227
     - 5.297
   * - Row selects settled after the CLK rise, ns
     - 1.29 to 1.69
     - 1.10 to 1.59
     - 1.07 to 1.23
   * - WL at half VDD after the CLK fall, ns
     - 2.02 to 2.04
     - 1.80 to 1.82
     - 1.52 to 1.53
   * - Narrowest word-line pulse, ns
     - 4.563
     - 4.568
     - 4.725
   * - Highest unselected word line during an access, V
     - 0.003
     - 0.001
     - 0.008
   * - Reads right of those sampled
     - 9 of 9
     - 9 of 9
     - 9 of 9
   * - RDY rise, ns
     - 55.96
     - 55.82
     - 55.83

Every row select settled within P0, at least 3.3 ns before P1 began, and no
unselected word line rose above 8 mV. The sf_cold run spent 192 s of its CPU
time in the kernel while the machine was short of memory. The row-select
timing and the other edges of the mixed-mode bench are not in this tree.

CLK pin load
------------

CLK drives only the sleep gate (sky130_fd_sc_hd__dlclkp_1, pin CLK). Its
Liberty capacitance is 4.15 fF at tt_025C_1v80 (rise 4.30 fF, fall 4.00 fF),
3.84 fF at ss_100C_1v60, 3.62 fF at ss_n40C_1v60 and 4.25 fF at ff_n40C_1v95.
The flow's extraction of its own routed block adds 5.06 fF of wire from the
pin to the gate, about 9.2 fF in all at typical. The macro's transistor-level
benches hold the cell extracted from its layout and that wire as a capacitor.
