Design review
=============

The plan was reviewed before any design work by reviewers who read only the
specification, the locked limits and the plan. A second review of the plan
added one case on the reset protocol (13), a review of the first landing
added 14 to 21, a review of the second stage added 22 to 24, and a fresh
review of the changed plan gave 33 to 36. The table keeps each finding, the
fix taken and what covers it in this tree today. Where the cover is a row that
is not built yet, the row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 26 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - gmin (1 pS across every junction) holds VSSV near VDD/5 when the real
       leakage is smaller, so cold leakage figures and V_SL measure the
       simulator.
     - DC benches solve at gmin 1e-18 and again a decade higher, and print no
       figure when V_SL moves by more than 5 mV or the leakage by more than 5 %.
     - leak, snm and wake benches (both solves in each run), compared by
       scripts/dc_check.py, whose unit test is tests/test_dc_check.py. The
       model bench is not built yet.
   * - 2
     - serious
     - An operating point of 256 latches can leave a cell on its metastable
       root, whose crowbar current makes the sleep ratio look good.
     - Every solve is checked cell by cell (intended state, Q and QB apart by
       at least 80 % of VDD - VSSV) before any figure is printed.
     - leak, snm and wake benches give no figure unless every cell holds
       (scripts/dc_check.py). tests/test_dc_check.py and tests/test_leak.py
       flip one cell in a written solve and get no figure. A bench run with
       one flipped nodeset has not been made.
   * - 3
     - serious
     - A request sampled at the boundary where the synchronised SLEEP is first
       seen is either lost with RDY high or runs with the footer off.
     - RDY falls after boundary k, the request sampled at k is served, and
       ASLEEP is set at k+1.
     - rtl/sram_ctrl.sv; the macro bench raises SLEEP beside its last read and
       offers one more write with RDY low, which must be ignored.
       ctrl_bench (benches/ctrl_tb.sv in Icarus, on the RTL and the netlist)
       raises SLEEP at 40 offsets across a slot and checks that the request at
       the entry boundary is served and the next one ignored, with a caught
       and an uncaught SLEEP glitch.
   * - 4
     - serious
     - A clamp ten times too wide moves the sleep ratio only to about 0.2, so
       that planted fault could pass.
     - The planted fault is the clamp's gate tied to VDD (ratio near 1).
     - ``[[fault]]`` clamp_gate_vdd, run on its patched copy (sleep_ratio).
   * - 5
     - moderate
     - V_SL grows with temperature, so the smallest VDD - V_SL is at 85 C and
       1.62 V, not at -40 C.
     - Stack depth chosen for 85 C and 1.62 V, both ends measured.
     - hold_snm at -40 C and 85 C; leak and snm print V_SL. Note that in this
       design V_SL came out higher at -40 C than at 85 C (snm bench, tt,
       1.62 V, three mismatch samples: 595 to 676 mV at -40 C against 515 to
       607 mV at 85 C), so neither end can be left out.
   * - 6
     - moderate
     - PRE_N, WL and WE switch on the same edge and precharge turns off last,
       so writes fight the precharge and reads start on clamped bit lines.
     - WL and WE are also gated by PRE_N taken from the far end of its net.
     - rtl/sram_ctrl.sv and the PRE_N_FAR tap in spice/sram16x16.spice; the
       macro bench's power window.
   * - 7
     - moderate
     - An SR latch that starts at the data it will read counts a read that
       never resolved, and gives no edge to time.
     - Benches from an operating point start every SO at the complement; a
       column with no crossing gives no value.
     - read and wake benches.
   * - 8
     - moderate
     - A wake bench without the controller times wake-up from a bench edge on
       FOOT_EN and leaves out the gate and buffer.
     - The wake bench holds the FOOT_EN gate and buffer as kit cells and drives
       SLEEP through a source impedance.
     - wake bench.
   * - 9
     - moderate
     - A source line called VGND joins the controller's ground to the cells'
       sources by name.
     - The source line is VSSV everywhere.
     - spice/sram_core.spice and spice/sram16x16.spice; the macro bench runs
       with the controller on VSS.
   * - 10
     - moderate
     - A lost butterfly lobe, an early stop or a sense amplifier that never
       fires can print a passing figure.
     - Signed margins, error counts as bits expected minus bits read correct,
       a level between 20 % and 80 % of VDD counts wrong, a missing crossing
       gives no value.
     - tests/test_snm.py (lost lobe), tests/test_macro.py (early stop, middle
       level, RDY low); the read and wake benches.
   * - 11
     - moderate
     - Two free toggles for the phase counter can come out of reset in the
       order P2, P1, P0 for good.
     - Twisted ring and a two-flop reset synchroniser.
     - rtl/sram_ctrl.sv; ctrl_reset (benches/ctrl_tb.sv releases RST_N at 40
       offsets across a slot, on the RTL and the netlist, and counts every
       unknown output from reset on).
   * - 12
     - moderate
     - The write budget was set at the easy corner; the hard write is fs_hot
       (slow NMOS, fast PMOS, 1.62 V, 85 C).
     - Write sizing at fs_hot.
     - the macro row at fs_hot.
   * - 13
     - moderate
     - The user releases RST_N on a CLK edge, the synchroniser takes it at that
       edge or the next, and no pin shows which edges start slots. A user on
       the wrong edges loses an access or reads Q a phase early.
     - RDY rises only just after a slot boundary, after reset and after
       wake-up. The next slot starts at the second CLK rising edge after RDY
       rises, and users count slots from there.
     - rtl/sram_ctrl.sv; tests/test_sram_ctrl.py (Icarus, on the RTL and on
       the synthesised netlist) checks that RDY rises in the high half cycle
       just after a slot boundary after reset and after wake-up, and that the
       slot where RDY rises ignores a pending request. It releases reset at
       one offset only. Reset at every offset belongs to the controller's own
       bench (ctrl_reset), which is not built yet. At transistor level the
       macro bench at sf_cold found the slots one CLK period off its fixed
       schedule (doc/failures.rst); whether RDY still marks the boundary at
       that corner is not checked yet.
   * - 14
     - serious
     - The macro bench's speed options (KLU, bypass=1, trtol=20, 1 ns maximum
       step) moved the controller's flops with no clock edge at sf_cold and
       flipped a cell with its word line low at fs_hot.
     - The bench's options are chosen by a refinement run: the first 600 ns
       at sf_cold and fs_hot against bypass off, default trtol and a 50 ps
       maximum step, every edge of RDY, WL0, WE, SAE and Q within 20 ps and
       the same Q values.
     - ``make refine`` (benches/macro_refine.sp and macro_refine_tight.sp,
       compared by scripts/compare_edges.py, tested in
       tests/test_compare_edges.py); the comparison is recorded in
       doc/failures.rst. Only the tight options pass, and at them the whole
       macro bench needs about 100 CPU-minutes a corner, so the macro and
       retention rows stand in signoff/pending without a figure. The first
       600 ns on the extracted core read back right at sf_cold, fs_hot and
       both crossings (doc/crossings.rst). ``make macro-long`` ran the whole
       bench at all five corners outside CI on the earlier controller
       (commit fd3b157, doc/macro_long.rst): 0 errors and 0 errors after
       sleep at each, in 5,728 to 6,295 s of CPU a corner.
   * - 15
     - serious
     - The snm bench held the array's ground current (tens of fA at -40 C) to
       5 % between its gmin solves and refused 24 of 200 samples.
     - The snm bench judges its two solves on V_SL (5 mV) and on every cell
       holding, and runs the butterfly at the higher V_SL.
     - scripts/dc_check.py (hold_level) and its tests in
       tests/test_dc_check.py and tests/test_snm.py. The free solves left
       about half the samples without a figure at ss_cold and fs_hot, -40 C;
       the load line of finding 25 replaced them, and all 200 samples
       printed (`signoff sim` of every corner outside CI, 294.85 mV worst).
   * - 16
     - moderate
     - The wake bench's DC sleep state does not converge at ss_cold.
     - Nodesets from a converged solve at a higher gmin, tighter iteration
       limits and pinned cells were tried; none converges at gmin 1e-20 once
       the write drivers are in the deck. A 1 mV node voltage tolerance
       converges, but its two gmin solves are 7.1 mV apart, over the 5 mV
       check.
     - Closed by the load line of finding 25: the wake bench starts from the
       crossing and printed wake_time and wake_read at all five corners
       outside CI (doc/failures.rst, "Wake bench at ss_cold, fourth round").
   * - 17
     - moderate
     - At 85 C the sleep ratio is far above the typical corner's at ss_cold
       and fs_hot.
     - The footer-off solve's currents, summed by kind, put the floor in the
       cells' NMOS junctions to the substrate, not the pull-ups. One design
       attempt (pull-up 0.5 um long) made it worse and was reverted. The
       drawn cell shares its diffusions to bring the junctions back towards
       the schematic's estimates.
     - sleep_ratio_hot, a stretch row of our own in signoff/sram16x16.toml.
   * - 18
     - moderate
     - The column blocks and repeated parts of the decks were typed by loops
       that were not kept.
     - scripts/gen_benches.py types them into benches/*.inc.
     - ``make generated`` and the [[rebuilt]] entry for benches/*.inc.
   * - 19
     - moderate
     - The crossings of the specification's ranges were not run.
     - ``make crossings`` runs each block's shortest bench at ss, 1.62 V,
       -40 C and at ff, 1.62 V, 85 C. The design has no kit passive.
     - doc/crossings.rst.
   * - 20
     - moderate
     - The synthesised controller drives 27 reset pins from one flop and 33
       clock pins from CLK unbuffered.
     - The macro simulates the flow's routed netlist (doc/flow.rst): three
       clock trees of clkbuf_2 under the clock gates, fan-out buffers and
       hold cells, no net but a clock driving more than 10 inputs. The CLK
       pin's load is given in doc/datasheet.md.
     - flow_route, flow_setup and flow_hold (the flow bench); spice/sram_ctrl.spice
       held to the routed netlist by its rebuilt entry; the macro bench's
       first 600 ns at tt on that netlist (refine deck, one run outside CI,
       1,204 s of CPU) read all 9 words right; ctrl_bench on that netlist.
   * - 21
     - serious
     - The controller kept clocking 33 flops while the array slept, so sleep
       saved 3 % of the macro's power.
     - The controller's clock is gated while asleep by the kit's
       sky130_fd_sc_hd__dlclkp, enabled by NOT(ASLEEP AND SLEEP).
     - tests/test_sram_ctrl.py (no gated edge while asleep, whole pulses after
       release, on the RTL and the netlist in Icarus). sleep_power, a row of
       our own on power.sleep_uw: the power bench at tt, with the kit cells
       from their layouts and the routed wiring, gives 2.767 uW asleep
       against 459.6 uW active, CLK running at the pin (the recorded
       sign-off run), and 3.108 to 5.931 uW asleep at the other corners
       (one run a corner outside CI, doc/datasheet.md).
   * - 22
     - serious
     - (review of the second stage) The whole-macro bench needs about 100
       CPU-minutes a corner at the only options that pass the refinement, so
       in CI it stopped at its 25-minute budget at every corner with no
       figure, and a clean clone's CI took 531 CPU-minutes.
     - The macro bench runs the controller's sequencing logic in Icarus
       through d_cosim, split from the routed netlist by scripts/mixed_ctrl.py
       (tests/test_mixed_ctrl.py), with every driver of an analog net, the
       output latches, the word-line, precharge and footer paths, the
       latch-gate chain, the address registers and the decoder as
       transistors. Power comes from a bench of its own (finding 33).
       .ci/run prints its wall and CPU time.
     - The refinement on the mixed netlist (doc/failures.rst, "Macro bench
       with the controller's logic in Icarus"): no step longer than 50 ps
       passes (0.1 ns with trtol 1 moved Q edges by 39 ps), so the bench
       needed about 80 CPU-minutes a corner on the earlier controller, and
       over 120 at tt on the controller committed here (doc/failures.rst).
       It stops at its 12-minute
       budget in CI, and macro_tt, macro and retention stand in
       signoff/pending.
   * - 23
     - moderate
     - (review of the second stage) The 50 ps refinement reference is itself
       some 40 ps from a 25 ps run on the all-transistor deck.
     - The 20 ps comparison against the 50 ps reference stays for every
       option, and ``make refine`` also prints the reference's offsets from a
       25 ps run (benches/macro_refine_fine.sp).
     - ``make refine`` on the mixed netlist at sf_cold (doc/failures.rst):
       the 50 ps reference lies 2.4 to 5.3 ps from a 25 ps run on WL0 and WE,
       up to 15.5 ps on SAE and 16.4 ps on Q.
   * - 24
     - moderate
     - (review of the second stage) With the controller's logic in Icarus,
       unit-delay gates put logic-driven edges early, bridges default to 1 ns
       delays, an adc_bridge reads an edge up to a step late, and any XSPICE
       device cuts trtol to 1.
     - The self-timed PRE_N_FAR path and the latch-gate chain stay as
       transistors; bridges have 1 ps delays and 60 ps edges; CLK reaches the
       logic from a digital source, not a bridge; xtrtol restores the default
       trtol; the logic's outputs carry a 0.5 ns delay, so that no step is
       cut back under Icarus (no "time reversal" line, which signoff counts
       as an error).
     - ``make refine`` and ``make compare`` (doc/failures.rst): against the
       whole controller as transistors, the same Q words at every read and
       the same edge sequences at ss_cold, sf_cold and fs_hot, with the
       logic's edges 0.1 to 0.45 ns early.
   * - 33
     - serious
     - (fresh review of the changed plan) The power bench at tt, with the
       whole controller as transistors, can use only the 50 ps reference,
       because options proven on another netlist do not carry to it. At
       about 2.3 CPU-seconds a simulated nanosecond, the macro bench's
       alternating window (640 ns) with reset, entry and 200 ns asleep would
       take about 30 CPU-minutes.
     - benches/power.sp simulates 327.6 ns at the 50 ps reference: the array
       starts in the checkerboard by ``.ic``, RST_N is released before the
       first CLK edge, one warm-up write-read pair and four measured pairs
       cover both data words, and after SLEEP the bench stays 67.5 ns past
       the closing of the clock gate, averaging sleep power over five CLK
       periods of it.
     - The power bench at tt, rows active_power, sleep_power and
       power_errors. With the kit's plain cell netlists it took 643 s of CPU
       (commit 8cf6e07); with the kit cells from their layouts and the routed
       wiring it takes about 1,400 to 1,700 s (row C2).
   * - 34
     - serious
     - (fresh review of the changed plan) The CPU guide did not add up, and a
       25-minute run that starts last on two cores ends CI at about 122
       minutes.
     - Each guide line is its cap times its count (macro 12 a corner, power
       15, snm 12 s a sample, read 72 s a run, wake 10, the rest 20), no
       simulation over 15 CPU-minutes, and the macro bench's time-out is its
       12-minute budget.
     - .ci/run's time line. The macro bench misses its cap (finding 22);
       the power bench, with the kit cells from their layouts, takes about
       1,400 to 1,700 s against its cap of 15 minutes (row C2), and the read
       bench took about 42 s a run (doc/failures.rst).
   * - 35
     - serious
     - (fresh review of the changed plan) A sleep segment run as an analysis
       of its own would lose the logic's state, turn the footer on and pass
       retention for the wrong reason.
     - The mixed bench stays one process and one transient; no segment is
       split off.
     - benches/macro.sp (one ``.tran``), held by tests/test_macro.py.
   * - 36
     - serious
     - A row select that settles after P1 has begun passes a bench whose
       decoder runs at unit delay, while in silicon the old word line pulses
       as the write drivers carry the next word and overwrites it. The flow
       timed every output against the whole period, at ss_100C_1v60 and
       ff_n40C_1v95 only.
     - WL[15:0] and WE are timed against the falling edge that starts P1 as
       well as the rising edge that ends it, 2 ns outside at both, and
       ss_n40C_1v60 is a third corner. The row gate drivers now take
       PRE_N_FAR directly (doc/flow.rst), because the old path missed by
       0.19 ns at the cold corner.
     - flow_setup and flow_hold at all three corners (``make ctrl``, the flow
       bench's script): setup 0.361 ns at cold and 0.547 ns at slow, both on
       the falling-edge check, hold 0.114 ns at fast;
       tests/test_flow_bench.py refuses a report without the cold corner.
       The all-transistor side of the comparison (``make reference``,
       doc/flow.rst) ran at ss_cold, sf_cold and fs_hot: every row select
       settled 5.2 ns or more before its word line rose. The mixed bench keeps
       the address registers and decoder as transistors, and over the same
       600 ns (``make compare``) its row selects settle 4.78 to 5.09 ns before
       the word lines rise, closer than with the whole controller as
       transistors, so it does not hide the race.

Review of the second stage
--------------------------

Rows from the review of the second stage on the DC sleep level and the hold
butterfly.

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 26 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 25
     - serious
     - V_SL at -40 C came from free operating points at the default abstol of
       1 pA, about a hundred times the array's current, so Newton stopped
       early on VSSV: forced at ss_cold, -40 C, sample 12, the current crossed
       zero at 740 mV where the free solves gave 787 to 814 mV.
     - The snm and wake benches and the model's reference hold VSSV and take
       V_SL where the source's current crosses zero: a coarse .dc sweep
       places two fine ones (10 mV steps, abstol 1e-18, gmin 1e-20 and
       1e-19), the crossing is interpolated on asinh of the current (linearly
       in the model's reference), the two must agree within 5 mV, every cell
       must hold at every point up to the crossing and the current must move
       one way at every step. VSSV sits at ground and the rail under the
       other sources is swept, because a source at the level carried some
       25 fA of rounding. The leak bench keeps free solves: at 85 C they lie
       within 3.7 mV of the crossing at every corner.
     - scripts/load_line.py and tests/test_load_line.py; hold_snm, wake_time,
       wake_read and model_leak at every corner (tests/test_wake_check.py,
       tests/test_model.py). The leak bench's stretch rows at -40 C still
       have no figure at ss_cold and fs_hot: its load-line attempt read the
       sleep current right only with Sparse, at six times the time
       (doc/failures.rst).
   * - 26
     - serious
     - The real-number model could never lose data: its hold limit was the
       highest held point of a one-cell sweep that stopped at 0.9 V, and V_SL
       was solved inside that sweep.
     - The one-cell runs sweep the source line to one step short of VDD, and
       the hold limit is VDD less the first level at which a cell fails in
       both gmin solves; retains() is a strict comparison with it.
     - tests/test_model.py: V_SL 10 mV past the limit reads all 256 bits as
       X, 10 mV inside reads none, and a parameter file without its hold
       limit fails.
   * - 27
     - moderate
     - Each hold_snm sample spent about 54 of its 90 s in a butterfly transient
       that carried the whole array, and the slow ramp was not quasi-static
       near the trip point at -40 C.
     - The butterfly is a .dc sweep (2 mV steps) of the cell's two halves in a
       deck of their own, written by scripts/snm.py from the run's header, so
       the halves carry a mismatch draw of the sample's seed. The core's
       sweeps start from one-sided holds in place of nodesets and use KLU.
     - snm run folders (halves/halves.log); the butterfly plot reads the same
       butterfly.txt. One ngspice run of the deck took 8.1 s of CPU at tt,
       85 C and 10.7 s at sf_cold, -40 C, outside CI (doc/failures.rst, "Hold
       bench over its CPU budget").

Review of the clock network change
----------------------------------

Once the kit cells were simulated from their layouts, the controller's clock
network was changed (doc/failures.rst, "Controller's clock power with the kit
cells' own capacitance"). One fresh reviewer read only the specification, the
plan and a note of the first cut of the change (boundary and data gates,
clkbuf_1 and clkbuf_2 trees without latency balancing), and ran nothing. Row
C0 is the fault that started the change, and row C7 a fault that a later
transistor-level run of the requests' hold found.

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 26 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C0
     - serious
     - Plain kit-cell netlists and no routed wiring hid 237 uW. Counted,
       active power at tt was 644.2 uW, not 407.5 uW.
     - Kit cells from their layouts, the flow's wiring, gated boundary and
       data clocks.
     - active_power; tests/test_kit_cells.py
   * - C1
     - serious
     - The plan allows a 45 % CLK duty cycle, which moves the falling edge
       0.5 ns earlier. The falling-edge check of the word lines had 0.35 ns
       of setup slack at cold, so it would read -0.15 ns.
     - None in this change. The flow times the 50 % duty cycle that the
       datasheet's pins table gives. The network before the change fails
       the same way (0.47 ns at slow on that check).
     - Open. flow_setup times 50 % duty only.
   * - C2
     - moderate
     - The power bench takes about 26 CPU-minutes, over the plan's cap of
       15 for one simulation.
     - None. The bench keeps the plan's shortest pattern (warm-up pair, four
       measured pairs, 50 ns asleep) at the 50 ps reference, because options
       proven on another netlist do not carry to it.
     - The power bench's run folder and .ci/run's CPU line.
   * - C3
     - moderate
     - In the mixed macro bench the gates and trees that clock the address
       registers run in Icarus at unit delay, so the address against P1 race
       is not simulated with real clock delays.
     - None in the mixed bench, which kept the clock tree in the logic
       before the change as well.
     - flow_setup on the falling-edge check. ``make macro-long`` (all
       transistors) has not been run on this controller; doc/macro_long.rst
       holds its run of commit fd3b157.
   * - C4
     - moderate
     - The requests are sampled by the data gate's latch and, some 0.5 to
       1.5 ns later, by the boundary flops, and the window counts from the
       mean register arrival, not the CLK pin. A request that moves between
       the two is split.
     - Both samplers are timed against one window, and a second minimum
       input delay of 0.3 ns against the CLK pin makes the resizer delay
       every request path.
     - flow_hold; the timer with the requests changing at the CLK pin's own
       edge finds 0.039 ns or more of hold slack at all three corners
       (doc/flow.rst), which fails on transistors at ss_cold (C7).
   * - C5
     - minor
     - While asleep, SLEEP glitches that each span a CLK rise can step the
       ring to P3 and leave the SLEEP synchroniser with a stale low, so a
       wake-up starts with SLEEP high. The network before the change does
       the same.
     - None in this change.
     - Open.
   * - C6
     - minor
     - The note's split of the controller's power did not add up to its
       total.
     - doc/failures.rst gives the split by cell type of the run that it
       names.
     - doc/failures.rst
   * - C7
     - serious
     - On transistors at ss_cold a D change 0.40 ns after CLK is taken. The
       timer, whose Liberty delay cells are twice as slow, met 0.3 ns.
     - The datasheet's hold is 0.45 ns.
     - request_hold (hold bench, every corner)

Floorplan review
----------------

Before the core was drawn, one fresh reviewer read only the specification,
the plan and the floorplan note (doc/floorplan.rst), with the kit's Magic
rules for numbers, and ran nothing.

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 26 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - The source line's contacts and straps had no share of the 60 mV read
       budget, and a capacitance-only extraction lumps each net, so the row
       would pass whatever the wiring adds.
     - The footer is 60 um in place of 48 um, and doc/floorplan.rst gives a
       hand estimate of the wiring that the extraction cannot see (about
       11 mV at ff_hot). No resistance extraction was run.
     - vssv_read in signoff/sram_core.toml (at the port), with the estimate.
   * - F2
     - serious
     - A mirror about the cell's vertical centre line shorts Q to QB where
       the cross-couples cross it.
     - The cell is point-symmetric: the right half is the left half turned
       by 180 degrees.
     - LVS of the drawn core in signoff/sram_core.toml.
   * - F3
     - moderate
     - A 4.0 um cell pitch is below the sum of the rules.
     - The pitch is the drawn cell's, 4.83 by 3.37 um.
     - DRC of the drawn core; sram_core.area_um2.
   * - F4
     - moderate
     - The columns' VDD lines were never joined.
     - A metal3 strap above row 15 joins them.
     - LVS of the drawn core.

Model, controller bench and flow
--------------------------------

The cases that the model, the controller's own bench, the flow and the
datasheet must hold, with the run that covers each today.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Covered by
     - State
   * - The model's sleep current within 20 % of the extracted core's, at
       every corner
     - model_leak (scripts/model_bench.py: one-cell, footer and clamp, and
       read runs, the fit, the model in Icarus, the core's sleep level by the
       snm bench's load line)
     - met at every corner in single bench runs: tt 0.0094 %, ss_cold
       0.23 %, ff_hot 0.49 %, sf_cold 0.0078 %, fs_hot 1.39 %
   * - The model's equations: V_SL from two log-linear currents, a fit of
       known coefficients, bad parameter files, the error arithmetic, the
       access rules, the hold limit (unknown data past it), the one-cell
       runs' references and point marks
     - tests/test_model.py (Python and Icarus)
     - passing
   * - A circuit slip that moves the model's figure
       (cell_junctions_prelayout, the cell's junctions at their pre-layout
       estimates)
     - a [[fault]] entry on model_leak; a patched copy run at fs_hot
     - caught: 35.48 % at fs_hot
   * - Random reads and writes against a reference memory
     - ctrl_bench (benches/ctrl_tb.sv, RTL and routed netlist in Icarus,
       seed 1862)
     - 0 failures
   * - SLEEP raised at every slot position, released at every phase, glitches
       caught and missed, requests asleep and waking, no gated clock edge
       while asleep and a whole first pulse (findings 3 and 21)
     - ctrl_bench, the same runs
     - 0 failures
   * - RST_N released at every offset within a slot, every output known from
       reset on (finding 11)
     - ctrl_reset, the same runs
     - 0 unknown outputs
   * - RST_N asserted in each phase of a read and of a write, outputs known
       and at reset values until RDY rises, no word line or WE rising in
       reset, the next access right (finding 31)
     - ctrl_bench and ctrl_reset, the same runs
     - 0 failures and 0 unknown outputs after the access gate (Design
       failures)
   * - Each corner's Liberty and derate shown to reach the final timing
       (finding 31)
     - 6_corner_slack.rpt, refused by scripts/flow_bench.py without them
     - printed for slow, cold and fast
   * - SAE raised in P1 with the word line (sae_early)
     - the faults check of signoff/sram16x16.toml; run by hand on a patched
       copy with the fitted model: 15,248 failures and 19,581 unknown outputs
     - caught
   * - Routed with no violation, no negative slack at ss_100C_1v60,
       ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate
     - flow_route, flow_setup and flow_hold (scripts/flow_bench.py)
     - met: 0 violations, setup 0.361 ns, hold 0.114 ns
   * - Word lines and WE settle inside P1: paths from the slot boundary
       2 ns before the falling edge, paths from the falling edge 2 ns before
       the next rising edge (finding 36)
     - flow_setup, with the output delays of flow/constraint.sdc
     - met: 0.55 ns at slow and 0.36 ns at cold, both against the falling
       edge
   * - The routed logic is the simulated logic, buffered as a product's
       (finding 20)
     - spice/sram_ctrl.spice from the flow's final netlist, held by its
       rebuilt entry; the refine deck's 600 ns at tt on it
     - 9 of 9 reads right (one run outside CI)
   * - Datasheet numbers from one recorded sign-off run
     - scripts/datasheet.py (tests/test_datasheet.py), `make record` and
       `make datasheet`
     - doc/record holds the run named in doc/datasheet.md
