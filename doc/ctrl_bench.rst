Controller bench
================

The controller's own bench is benches/ctrl_tb.sv, a self-checking SystemVerilog
testbench run in Icarus. Its top, benches/sram16x16_rnm.sv, joins sram_ctrl to
the array's real-number model (sram16x16_model) by the same nets as the
transistor-level top level in spice/sram16x16.spice, so the controller sees an
array that stores, splits its bit lines at a fitted rate, senses and sleeps.
scripts/ctrl_bench.py compiles the bench twice, once on rtl/sram_ctrl.sv and once
on the synthesised netlist build/ctrl/sram_ctrl.v that the macro simulates, both
with the kit's functional cell models and a unit delay in every flop and output latch.
The counts of both runs are added, and the sign-off reads them as
ctrl.failures (row ctrl_bench) and ctrl.unknown_outputs (row ctrl_reset).

Running it
----------

The command bench runs with ``signoff sim signoff/sram16x16.toml ctrl --corner
tt`` and needs ``make ctrl`` and the model's parameters from ``make model``.
The model's source and its parameter file default to model/sram16x16.sv and
build/model/params_tt.txt. The environment variables CTRL_MODEL and
CTRL_MODEL_PARAMS point the script at other files, for example a stand-in model
while the fitted one is not yet built. The logs of the two runs are left in the
run folder as ctrl_rtl.log and ctrl_netlist.log.

The script exits non-zero and prints no figure when a compile or a simulation
fails, when the model stops on its parameter file, or when a log lacks its
counts, its count of checks or its last line.

What is checked
---------------

The bench keeps its own idea of the slot boundaries. RDY rises only just after
a boundary, so every RDY rise sets them, and a request is taken as accepted
when RDY was high 0.5 ns before the boundary that samples it. In the middle of
every half cycle it checks the phase outputs of the current slot against the
kind of access, and a reference memory checks Q at the end of every read.

.. list-table::
   :header-rows: 1

   * - Case
     - Cases run
     - What must hold
   * - Normal traffic
     - 16 writes and reads of every row, then 600 slots of seeded random reads,
       writes and idle slots (seed 1862)
     - PRE_N low only in P0 of an access, one WL high only in P1, WE only in P1
       of a write, SAE only in P2 and P3 of a read, WD and WDB only in a write;
       Q equals the reference at the slot end and holds otherwise
   * - Sleep entry
     - SLEEP raised at 40 offsets, 0.5 ns apart across a slot, with a request
       in every slot
     - RDY falls just after a boundary, the request sampled there is served,
       FOOT_EN falls at the next boundary with no access in flight, and the
       request sampled there is ignored
   * - Asleep
     - 5 slots of requests while asleep
     - requests ignored, array quiet and precharged, Q held, no edge of the
       gated clock from the pulse that set asleep until SLEEP falls
   * - Wake-up
     - SLEEP released at 40 offsets, 0.25 ns apart across a CLK period, with
       new requests while waking, then the entry slot's row read back
     - FOOT_EN high at once, RDY rises just after a boundary at least 20 ns
       later, after the same count of CLK rising edges every time, and the
       first gated clock pulse is whole
   * - SLEEP glitches while awake
     - 6 pulses that span no boundary, 3 that span one
     - the first kind leaves RDY high, the second runs one sleep and wake with
       the footer on throughout
   * - Low SLEEP glitches while asleep
     - 4 pulses, inside a half cycle and across CLK edges
     - the footer turns on for the pulse only, the macro stays asleep, and the
       later release wakes it as above
   * - Reset
     - RST_N released at 40 offsets, 0.5 ns apart across a slot, and once after
       a reset asserted while asleep
     - from 4 ns after RST_N falls: RDY low, Q clear, footer on, array quiet;
       RDY rises just after a boundary within 80 ns, and a write and its read
       back follow
   * - Reset during an access
     - RST_N asserted 1.5 ns into P0, P1, P2 and P3 of a read and of a write
       (8 cases), held for two slots and released on a CLK rising edge
     - the access is in its phase when RST_N falls; every 0.5 ns from 4 ns
       after the fall until RDY rises, every output known, RDY low, Q clear,
       footer on, array quiet and precharged; the first slot that accepts a
       request serves an access of the same kind to the same row, and a write
       of that row and its read back follow

In the reset-during-access cases, a read must find its row as it was before
the reset, in every phase. A write cut short leaves its row unknown to the
reference memory until the row is written again. Whenever RST_N is low, no word
line and no WE may rise, which is checked at every change of those outputs and
holds for every reset of the bench.

Every gated clock pulse must start at a CLK rising edge and last 5 ns. From
the first reset on, the bench looks at every output of the controller 1 ps
after each change and in the middle of every half cycle, and each look that
finds an unknown bit adds one to ctrl.unknown_outputs, so the count covers the
reset sweep and every other case alike.

Note that offsets that fall exactly on a CLK edge or on a sampling point are
avoided for SLEEP, because in a zero-delay simulation the order of events in
that time step, not the design, would decide the outcome. Reset releases do
fall on CLK edges, as the pin is specified, and either outcome must pass.

Planted fault
-------------

The fault sae_early (tests/faults/sae_early.patch) decodes the sense enable
with the word line, so SAE rises in P1 of every read. The model senses a bit
line with no split and gives an unknown SO, Q goes unknown, and ctrl_bench
fails. Its entry rebuilds the netlist with ``make ctrl`` so that both runs
simulate the patched controller.
