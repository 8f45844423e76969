Design failures
===============

Each failure met while building the macro, with its cause and the fix taken.

Cells lost in sleep at fs_hot
-----------------------------

The first cell had a pull-up of pfet_01v8_hvt at 0.42/0.15 um. The leak bench
at fs_hot (fast PMOS, slow NMOS, 1.62 V, 85 C) put VSSV at 1.19 V with the
footer off, and every cell sat with Q and QB both near 1.59 V. The off pull-ups
leak about 1 nA each at that corner (a short-channel roll-off of the hvt
device), 8 nA for the array, and the slow clamp stack needs well over 1 V to
sink that. Source biasing does not reduce this current, because the pull-up's
source is VDD.

Fix: the pull-up is 0.35 um long. Its leakage at fs, 85 C falls by about three
orders, the array draws 0.46 nA with the footer on, and V_SL at fs_hot is
0.25 V with every cell holding (leak bench, schematic).

Unknown outputs missed by $isunknown in Icarus
----------------------------------------------

The controller's Icarus test first looked for unknown outputs with
``$isunknown`` on a concatenation of the output buses. Icarus 13 returned 1 on
such a concatenation of variables even when every bit was known, so every step
counted as unknown.

Fix: the test reduces the concatenation with XOR and compares the result with
``1'bx``, which is unknown exactly when some bit is (tests/sram_ctrl_tb.sv).

Hold margin with no figure at -40 C
-----------------------------------

The snm bench first solved its sleep state at gmin 1e-18 and 1e-17. At tt,
1.62 V, -40 C the array leaks 35 to 130 fA, and gmin of 1e-17 across every
junction adds about 20 fA at the ground pin, so the leakage moved by 16 to 56 %
between the two solves and the bench rightly printed no figure (V_SL itself
moved by less than 2.5 mV).

Fix: the snm and wake benches solve at 1e-20 and 1e-19. In the first whole
sign-off run with these values, 176 of the 200 hold_snm runs passed the check.
The other 24 are described under "Hold margin samples at -40 C". The leak bench keeps
1e-18 and 1e-17, because its rows are at 85 C.

Slow butterfly sweep beside the core
------------------------------------

A ``.dc`` sweep of the two half cells in the same deck as the sleeping core ran
about 7 s a point. The core's 512 nodesets stay in force through every sweep
point's solve, and each costs a cleared matrix row per iteration.

Fix: the hold butterfly is a slow transient ramp (500 points over 100 us), which
gave 554.25 mV against 554.31 mV from a 2 mV ``.dc`` sweep of the halves alone
at tt.

Controller unpowered in the macro bench
---------------------------------------

The first macro runs read 768 errors and about 0.03 uW. Every node of the
controller sat at 0 V, and the operating point showed a floating net named
``{vdd}`` inside the top level. The controller's subcircuit has 113 ports, and
its supply port VDD was the 112th. ngspice (45, in the HSPICE compatibility
mode that signoff sets) reads a subcircuit port from the hundredth on as a
parameter reference when its name matches a ``.param``, and every bench
defines ``vdd``. A small deck showed the same with 101 ports and not with 100,
nor with 113 ports and no parameter of that name.

Fix: scripts/netlist.py writes the supplies first (VDD VSS CLK RST_N ...), and
the top level's instance follows. The first 420 ns of the macro bench then
showed RDY high by 60 ns and word 0 read back as 0x5555.

Macro bench over its time budget
--------------------------------

The first macro runs at tt did not finish within the bench's 30 minutes. Three
causes were found. With the default sparse solver each time point of the
4,400-device netlist took about 0.18 s, mostly in matrix factoring. ngspice in
batch mode ran the deck's ``.tran`` a second time after the control section's
``run``, so every figure was computed twice (the macro, read, snm and rnm
decks all did this). And each clock edge cost many short steps.

Fix: the macro deck uses KLU (factor time on the first 100 ns from 14.3 s to
1.7 s), device bypass and a truncation error tolerance of 20 in place of 7
(iterations on the first 600 ns from 17,812 to 14,369, with Q and RDY within
5 mV of the defaults, and active power over the whole run 295.0 uW against
288.4 uW), and every deck with a dot analysis ends its control section with
``quit``. One macro run at tt then took about 17 minutes of wall time with
three other simulations on the machine, and ss_cold about 18 minutes, both
reading 0 errors.

Wake bench at ss_cold with no DC state
--------------------------------------

At ss_cold (1.62 V, -40 C) the wake bench's DC sleep state does not converge,
at gmin 1e-20 nor at 1e-18: direct Newton, gmin stepping and source stepping
all fail, and ngspice falls back to a transient operating point in which every
cell sits with Q and QB at about 1.0 V and VSSV at 0.54 V. The cell check
refuses that state, so wake_time and wake_read have no figure at that corner.
Nodesets on the write drivers' inner nodes, or dropping the SR latch nodesets,
did not help. The leak bench (core and precharge only) does converge at that
corner, so the column blocks or the kit cells of the wake bench are the next
suspects. The rows stand in signoff/pending.

Hold margin samples at -40 C
----------------------------

Even at gmin 1e-20 and 1e-19, 24 of the 200 hold_snm runs print no figure: at
-40 C on the slow NMOS corners the array's ground current is a few tens of fA,
below the simulator's current tolerance, and it moves by more than 5 % between
the two solves. Tightening abstol to 1e-15 gave a different solution with 133
cells flipped, and 1e-17 did not converge. The row stands in signoff/pending;
every margin that was printed is above 230 mV.

Macro at sf_cold reads the previous word
----------------------------------------

The cause was the macro bench's solver options, not the design (see "Macro
bench options that move edges" below).

The macro bench at sf_cold (fast NMOS, slow PMOS, 1.62 V, -40 C) read 683 of
768 bits wrong, outside CI with the same deck. A shorter run to 480 ns with the
inner nodes saved showed that the writes land (cell r0c0 flips within 3 ns of
its word line) but that the controller's slots run one CLK period off the
bench's fixed schedule. RDY rose at 39 ns against 55 ns at tt, with RST_N
released at 22.5 ns in both, and the first write's word line rose at 92 ns
where the bench expects 80 ns. Each read's Q is then sampled before its update
and shows the previous word. We have not yet found why the reset release is
taken differently at this corner, nor checked RDY's rise against the slot
boundary there. The macro and retention rows stand in signoff/pending.

Footer fingers of 3 um leak too much
------------------------------------

The drawn core first had one footer finger of 3 um under each column. Every
finger then falls in a leakier bin of the nfet_01v8 model: at tt, 85 C and
0.4 V sixteen 3 um fingers leak 216 pA against 38 pA for one 48 um device. V_SL
fell to 180 mV and the extracted sleep ratio rose to 0.395.

Fix: five fingers of 12 um (60 um in all, for the wiring's share of the read
budget), drawn along the array's bottom edge.

Drawn junctions fail the sleep ratio
------------------------------------

The first drawing placed each device from the kit's generator on its own
diffusion, with 0.29 um contacted ends. That is about twice the junction area
and four times the non-gate sidewall of the schematic's estimates (a shared
0.14 um strip a device), and the extracted core gave a sleep ratio of 0.353 at
tt, 85 C (V_SL 217 mV). Writing the schematic's junction values into the same
extracted netlist gave 0.152, so the junctions explained all of it: the
pull-down sources on VSSV leak to the substrate beside the clamp and lower
V_SL, and the drains at VDD add a floor. The leak bench's footer-off solve at
85 C puts 80 % of the schematic's sleep current at tt, and 94 % at fs_hot, in
the cells' NMOS junctions.

Fix: the access device and the pull-down of each half share one diffusion
strip and one storage-node contact, and neighbouring columns are mirrored so
that they share the VSSV end. The extracted sleep ratio is 0.229 (V_SL
354 mV). The bit-line ends are still not shared; writing half of the access
device's bit-line junction into a copy of the extracted netlist gave 0.192.

Extracted node names in the DC checks
-------------------------------------

The leak bench gave no figure on the first extracted core, because the flat
extraction names a cell's node xcore.xr0c0_q where the schematic gives
xcore.xr0c0.q.

Fix: scripts/dc_check.py accepts both forms, with tests.

Drawing slips caught by DRC
---------------------------

Devices first landed at the origin, because ``box values x y 0 0`` spans from
(0, 0); the box is now set to a point. A p-tap's and a pull-up's psdm merged
into a neck under 0.38 um (psdm.2), so the tap is narrower. The word-line
labels were moved to "space" in the top cell, so each sits on a small metal3
pad there. In the shared-diffusion cell, the p-taps of mirrored columns were
0.24 um apart (difftap.3), the storage node narrowed too close to the
pull-down's gate (poly.7), a poly contact sat 0.18 um from the pull-up's
diffusion (licon.9 and licon.14), and the word line's metal3 left slivers at
the array's outer columns (m3.1, m3.4). Each was moved or widened.

Hold margin samples at -40 C with the new judgement
---------------------------------------------------

The snm bench now judges its two gmin solves on V_SL (5 mV) and on every cell
holding, and runs the butterfly at the higher V_SL. On the schematic core at
-40 C this printed 20 of 20 samples at tt (mean - 3 sigma 323.7 mV) but only
10 of 20 at ss_cold and 9 of 20 at fs_hot. At -40 C the array carries about
10 fA, a hundred times below the solver's abstol of 1 pA, so V_SL of the two
solves lands 6 to 30 mV apart at random (ss_cold sample 5: 787.5 and
814.1 mV). abstol of 1e-15 or less, or reltol 1e-5, makes the direct solve
fail, and gmin stepping then lands on the metastable root (969 mV). reltol
1e-4 with itl1=1000 agreed within 1 mV on one sample but not on others (5.7 to
33.8 mV). Stepping from footer on to footer off in a DC sweep jumps to
metastable roots. Slow transients from the held state still drifted 10 to
35 mV after 200 s. At fs_hot, samples 12 and 15 left all 256 cells
metastable in the gmin 1e-20 solve, and on the extracted core two samples at
ss_cold did the same. Not fixed; hold_snm stands in signoff/pending.

Wake bench at ss_cold, second round
-----------------------------------

With nodesets for the Q latches, VSSV and the inner nodes of the write
drivers, sense amplifiers and latches (taken from a solve at gmin 1e-12, which
converges in 30 s with every cell holding), itl1=1000, pivtol=1e-24,
rshunt=1e18, or every cell pinned by ``.ic``, the ss_cold sleep state still
does not converge at gmin 1e-20. The core with precharge alone converges (V_SL
691 mV), and adding only the write drivers makes it fail. Not fixed; wake_time
and wake_read stand in signoff/pending at ss_cold.

Wake bench at ss_cold, third round
----------------------------------

With the node voltage tolerance vntol at 1 mV (1 uV by default) in place of
the nodesets, the ss_cold sleep state converges by direct Newton at both gmin
values (one run outside CI, extracted core, at the tree of this note). The two
solves put V_SL at 696.1 and 703.2 mV and the core's ground current at 10.2
and 11.7 fA, every cell holding. They are 7.1 mV apart, over the bench's
5 mV check, so the bench still prints no figure: the array's current there is
about ten femtoamps, and the higher gmin moves it by 14 %, as in the hold
margin's solves at -40 C. The transient from that state woke in 0.85 ns and
read 0 errors, a figure that no check accepted. A voltage tolerance of 1 mV
would also loosen every transient step of the bench, which no refinement run
has judged, so the deck keeps the default. wake_time and wake_read stay in
signoff/pending at ss_cold.

A longer pull-up raises the sleep ratio
---------------------------------------

As the one design attempt at the sleep ratio over corners, the pull-up was
lengthened from 0.35 to 0.5 um (schematic, leak bench, 85 C). The ratio rose
from 0.539 to 0.603 at fs_hot and from 0.154 to 0.165 at tt, because the
longer pull-up lowers the footer-on leakage more than the sleep leakage, which
the junctions set. At ss_cold it gave 100 uA with the footer on and V_SL at
1011 mV, which was not explained. The change was reverted.

Macro bench options that move edges
-----------------------------------

The macro bench ran with KLU, device bypass, trtol 20 and a 1 ns maximum step.
At sf_cold those options moved the controller's flops with no clock edge as
reset_n rose, so the slots ran one CLK period off and the bench counted 683
wrong bits that were the solver's, and at fs_hot a cell flipped with its word
line low. A refinement comparison now chooses the options: ``make refine``
runs the bench's first 600 ns (every word written and read) at sf_cold and
fs_hot with the bench's options and with tight ones (bypass off, default
trtol, 50 ps maximum step), and scripts/compare_edges.py compares every edge
of RDY, WL0, WE, SAE and Q[15:0] (at most 20 ps apart) and the Q words at each
read.

The runs below are on the clock-gated controller. The first six are on the
schematic core, the last four on the extracted core; each candidate is
compared with the 50 ps run on the same netlist.

.. list-table::
   :header-rows: 1

   * - Corner
     - Options (bypass off, KLU)
     - Worst edge difference
     - Q words
     - CPU time, 600 ns
   * - sf_cold
     - 1 ns step, default trtol
     - 17,083 ps (RDY at 38.66 ns, not 55.74 ns)
     - equal
     - 746 s
   * - sf_cold
     - 0.1 ns step, default trtol
     - 56 ps (Q)
     - equal
     - 699 s
   * - sf_cold
     - 50 ps step, default trtol (reference)
     -
     - 0 errors in 9 reads
     - 924 s
   * - fs_hot
     - 1 ns step, default trtol
     - 327 ps (WE)
     - equal
     - 256 s
   * - fs_hot
     - 0.1 ns step, default trtol
     - 63 ps (Q)
     - equal
     - 474 s
   * - fs_hot
     - 50 ps step, default trtol (reference)
     -
     - 0 errors in 9 reads
     - 815 s
   * - sf_cold
     - 0.5 ns step, trtol 1
     - 46.9 ps
     - equal
     - 953 s
   * - sf_cold
     - 0.2 ns step, trtol 1
     - 54.5 ps
     - equal
     - 977 s
   * - fs_hot
     - 0.5 ns step, trtol 1
     - 15.5 ps
     - equal
     - 645 s
   * - fs_hot
     - 0.2 ns step, trtol 1
     - 16.9 ps
     - equal
     - 698 s

The 50 ps runs on the extracted core took 965 s at fs_hot. Only the tight
options pass, so the bench runs at them. A tighter truncation tolerance
(trtol 1) with a longer step was no faster, because the controller's edges
every 5 ns keep the step short anyway, and it still failed at sf_cold.

The same comparison on the routed controller (the flow's netlist, extracted
core, one run each outside CI, eight simulations on the machine): at fs_hot
the 50 ps reference took 1,039 s, trtol 1 with a 0.2 ns step 936 s (worst edge
44.8 ps, on Q14) and trtol 1 with a 0.1 ns step 1,049 s (42.4 ps); the Q words
were equal at 9 of 9 reads in each. At sf_cold the two trtol 1 runs took 1,119
and 1,218 s, and the reference was stopped by the machine running out of
memory (each run of the macro netlist holds about 3 GB), so sf_cold has no
comparison on this netlist. A 100 ns run at tt spent 72 % of its time loading
the matrix, that is evaluating the transistors' models, so neither a
longer step nor a looser tolerance brings the bench near its budget.

At 50 ps the whole bench (3.82 us, at least 76,400 steps at about 70 ms a
step) needs about 100 CPU-minutes a corner, four times its 25-minute budget.
The 2 us asleep alone needs 40,000 steps, although almost nothing moves,
because ngspice holds one maximum step for the whole analysis. The runs of
the whole bench at 50 ps that were started on the schematic core (tt, sf_cold,
fs_hot) were stopped at 42 to 50 minutes, unfinished. The bench then kept a
25-minute budget in sign-off, and the macro rows stood in signoff/pending
without a figure. One whole run at tt on the extracted core, outside CI with
the time-out raised, took 6,460 s of CPU and read 0 errors, 0 errors after
sleep, 309.1 uW active and 1.225 uW asleep with CLK running at the pin.

Macro bench with the controller's logic in Icarus
-------------------------------------------------

At the 50 ps reference the whole-transistor macro bench needs about 100
CPU-minutes a corner, against the 12 that the plan gives it, so the bench now
runs the controller's sequencing logic in Icarus through ngspice's d_cosim.
scripts/mixed_ctrl.py splits the routed netlist (spice/sram_ctrl_mixed.spice,
spice/sram16x16_mixed.spice and rtl/sram_ctrl_logic.v, all generated). The
drivers of every net that leaves the controller (WL, WE, PRE_N, SAE, WD, WDB,
FOOT_EN), the output latches, the whole gate paths of the word lines, WE,
PRE_N and the footer back to their flops (the self-timed PRE_N_FAR path), the
latch-gate chain, and the address registers with the decoder stay as
transistors: 105 cells and 1,098 of the controller's 2,646 MOSFETs. The clock
gate, the clock tree, the sequencing flops, the data registers and their
gates (100 cells, four of them copies of transistor gates that the logic also
reads) run in Icarus on the kit's functional models with a 0.1 ns unit delay.
21 nets cross into the logic and 44 out, through bridges with 60 ps edges.
The whole bench is about 3,000 MOSFETs in place of 4,400. At the 50 ps
reference its first 600 ns took 865 s at sf_cold, against 1,445 s with the whole
controller as transistors, on the same loaded machine.

Three faults of the first mixed runs shaped it. The first two showed in runs
of 200 ns at sf_cold on the controller before the flow's half-cycle change,
the third in the refinement below.

- Icarus printed ``Error: time reversal`` near clock edges, and signoff voids
  a run on such a line. With the clock tree as transistors, 0.1 to 1 ns steps
  printed 31 to 66 such lines in 200 ns (none at 50 ps); with the tree in the
  logic, 0.2 and 1 ns steps printed 9 and 11. ngspice cuts a step back
  when the logic makes an output inside it, and when the shorter step then
  fails, Icarus is left a few picoseconds ahead. The logic's outputs now reach
  ngspice 0.5 ns after Icarus makes them (d_cosim's delay), which stands for
  the clock tree and clock-to-output that the unit delays leave out, and
  with no step longer than that no step is cut. With it, 0.5 ns and 1 ns steps
  printed no such line.
- With the clock tree as transistors and its leaves bridged into the logic,
  every clock edge crossed a bridge, which is where most time reversals came
  from. The tree is in the logic now, and the address registers take their
  clock through a bridge.
- A bridge reads an edge at the first time point past it, so with long steps
  CLK reached the logic up to a step late, and every output with it (RDY moved
  by up to 55 ps between runs). The logic now takes CLK from a digital
  oscillator in the bench (benches/macro_body_mixed.spice) that crosses where
  the stimulus's CLK crosses VDD/2.

The refinement, the first 600 ns at sf_cold and fs_hot against bypass off,
default trtol and a 50 ps step on the same mixed netlist (``make refine``), on
a machine loaded with other simulations:

.. list-table::
   :header-rows: 1

   * - Options (bypass off, KLU)
     - CLK into the logic
     - Worst edge, sf_cold
     - Worst edge, fs_hot
     - Time points, sf_cold
     - CPU s, sf_cold / fs_hot
   * - 0.5 ns step, trtol 7
     - bridge
     - 172.1 ps (WE)
     - 179.9 ps (WL0)
     - 4,000
     - 843 / 767
   * - 2 ns step, trtol 7
     - bridge
     - 160.6 ps (WE)
     - not run
     - 3,693
     - 485 / -
   * - 0.5 ns step, trtol 1
     - bridge
     - 118.5 ps (Q)
     - 70.3 ps (SAE)
     - 7,020
     - 662 / 608
   * - 0.2 ns step, trtol 1
     - bridge
     - 79.4 ps (Q)
     - 57.9 ps (WE)
     - 8,086
     - 694 / 651
   * - 50 ps step, default trtol (reference)
     - bridge
     -
     -
     - 13,737
     - 1,352 / 1,305
   * - 0.2 ns step, trtol 1
     - digital
     - 33.9 ps (Q0)
     - 35.2 ps (Q)
     - 7,335
     - 636 / 602
   * - 0.1 ns step, trtol 1
     - digital
     - 38.7 ps (Q13)
     - 35.6 ps (Q7)
     - 9,727
     - 760 / 745
   * - 50 ps step, default trtol (reference)
     - digital
     -
     -
     - 13,591
     - 865 / 819

Every run read the same Q words at all nine reads. Each candidate is compared
with the reference of the same clock. With CLK digital, WL0, WE and SAE stay
within 19 ps at 0.1 ns and 0.2 ns, but the Q outputs move by 34 to 39 ps, and
XSPICE holds trtol at 1 at most (xtrtol is read as a whole number, and 0.5 gave
0). So only the 50 ps reference passes, and the bench runs at it. Its 600 ns
took 865 s at sf_cold, 819 s at fs_hot and 892 s at ss_cold on the loaded
machine, which puts the whole bench (3.82 us, 2 us of it asleep at the same
step) at roughly 80 CPU-minutes a corner, against its budget of 12. The bench
stops at that budget in sign-off, and the macro and retention rows stand in
signoff/pending without a figure.

The whole mixed bench ran once at tt and once at sf_cold outside CI, with a
0.1 ns step and trtol 1 (the candidate above, 39 ps off on Q edges but equal in
every Q word), from a copy of the configuration with a 240-minute time-out:
0 errors and 0 errors after sleep at both, no time-reversal line, 53,109 and
52,464 time points, 2,846 and 2,899 s of CPU on the loaded machine.

The 50 ps reference itself lies close to a 25 ps run on this netlist (sf_cold,
600 ns, 25,590 time points and 1,305 s): the reference's edges of WL0 and WE
are 2.4 to 5.3 ps later, SAE 4.5 to 15.5 ps and Q -9.8 to 16.4 ps, RDY the
same, with the same Q words. With the gate paths in the logic, the delay error
that put the all-transistor reference some 40 ps late is mostly gone.

The mixed bench against the whole controller as transistors, both at the 50 ps
reference over the same 600 ns (``make compare``; the all-transistor runs
took 1,219 s at ss_cold, 1,445 s at sf_cold and 1,097 s at fs_hot):

.. list-table::
   :header-rows: 1

   * - Corner
     - RDY
     - WL0 and WE
     - SAE
     - Q
     - Q words
     - Row select to WL, all transistors / mixed
   * - ss_cold
     - 234 ps early
     - 409 to 447 ps early
     - 253 to 263 ps early
     - about 400 ps early
     - 9 of 9 equal
     - 5.344 / 4.895 ns
   * - sf_cold
     - 91 ps early
     - 283 to 298 ps early
     - 105 to 114 ps early
     - about 300 ps early
     - 9 of 9 equal
     - 5.223 / 4.780 ns
   * - fs_hot
     - 97 ps early
     - 111 to 220 ps early
     - 105 to 116 ps early
     - about 100 ps early
     - 9 of 9 equal
     - 5.295 / 5.087 ns

The sequences of RDY, WL0, WE and SAE edges are the same. The logic's edges
come early because its 0.5 ns output delay is shorter than the clock tree and
clock-to-output of the transistor flops, the more so at the cold corners. The
row select settles closer to the word line's rise in the mixed bench than with
the whole controller as transistors, so the mixed bench does not hide the race
that keeps the address registers and decoder as transistors.


What bounds the macro bench's time
----------------------------------

The macro bench's budget of 12 CPU-minutes a corner is out of reach on this
netlist at the step that passes its refinement, and the reason is the cost of
one time point, not the solver options. One run of the bench's first 100 ns
at sf_cold (the bench's deck with ``rusage all``, extracted core, mixed
controller, 50 ps, outside CI on a loaded machine) gave 2,241 time points and
7,435 Newton iterations (3.3 a point) on 16,538 circuit equations. Of its
153 s of analysis, 108 s went to evaluating the devices, 20 s to factoring
and 7 s to truncation error. A run of the same 100 ns on a quieter machine
earlier gave the same counts in 118 s, 78 s of them in the
device evaluation, and bypass made no difference there (120 s).

The stimulus holds 81 accesses of 20 ns, so 1,620 ns are active. At the 50 ps
step that is at least 32,400 time points, and at 3.3 iterations of 10.5 ms
each the device evaluation alone comes to about 19 CPU-minutes, before any
factoring and with the 2 us asleep taken for free. The bench holds about
3,000 MOSFETs, and 1,536 of them are the array's, which the rows require as
drawn and extracted. Even with every controller transistor moved into the
logic, the evaluation alone would stay near 12 minutes. The longer steps that
would cut the count failed the refinement (the table above), so the row stays
without a figure in CI. An analysis of its own for the 2 us asleep would
halve the bench's time at best, to about 40 CPU-minutes, and was not built.

The whole bench at the reference step, run at tt by ``make`` (bench entry
macro_typ, 120-minute budget, netlist of commit 4729277, on a loaded
machine), read 0 errors and 0 errors after sleep in 4,339 s of user and 11 s
of system CPU, 74 minutes of wall time and 2.2 GB of memory.


Controller clocked while asleep
-------------------------------

The controller kept 33 flops switching while the array slept, so the macro
drew 67.2 uW asleep against 69.2 uW awake and idle (tt, the first landing's
deck).

Fix: every flop runs on a clock gated by sky130_fd_sc_hd__dlclkp_4, enabled
by NOT(ASLEEP AND SLEEP). The ring stops in P1 while asleep, and RDY rises at
the sixth CLK rising edge after SLEEP falls (Icarus, RTL and netlist). The
macro's sleep power with the gated clock is not measured yet, because the
macro bench does not finish at its refined options.

No CPU time from ngspice 45
---------------------------

``rusage totcputime`` prints nothing in ngspice 45, so the macro bench never
printed its CPU time. The decks now use ``rusage time``, which prints the
total analysis time.

Simulations killed for memory
-----------------------------

Each ngspice run of the macro deck holds about 2.8 GB from its start. With
several sample runs of other benches on the machine, the 24 GB filled and the
kernel stopped eight macro runs, the largest processes. Macro decks are run
only with at least 3.5 GB free for each. The reference runs at ss_cold and
fs_hot were stopped this way twice more while other runs filled the machine,
and were started again one by one once 4.5 GB were free.

A read mismatch sample that started on its data
-----------------------------------------------

Mismatch sample 7 of the read bench at tt gave no sense time and 14 wrong
bits. Its operating point needed gmin stepping, which drops nodesets, so most
SR latches started on the data that they were about to read (two sat at 0.8 V)
and their outputs never crossed 50 % while SAE was high. The check did its job,
because a latch that starts on its data must not count as read. The read bench
now holds the latches at the complement of word 0 with ``.ic`` through the
operating point (benches/so_word0_held.inc), which a fallback solve cannot
drop. Run by hand on that sample's deck, it read every bit right with a sense
time of 0.186 ns and converged without gmin stepping. The wake bench keeps its
nodesets, because its DC solves must find their own state.

Hold margin at -40 C with the source line forced
------------------------------------------------

As a third attempt at the refused hold_snm samples, VSSV was held by a source
and V_SL taken where the source's current crosses zero (ss_cold, -40 C, sample
12, whose two free solves were 17 mV apart). Held directly, the current fell
smoothly through zero at 740 mV (33, 19.5, 0.03 and -18.5 fA at 700, 720, 740
and 760 mV), the same at gmin 1e-20 and 1e-19 to 0.3 %, and reltol 1e-6 did not
change it. So the free solves' levels (787 to 814 mV) sat 50 to 70 mV too high.
Switching the source in through a resistor after the free solve put a floor of
a few fA on the current, so a secant search wandered over 5 mV. A line fitted
through five held points would settle it, but it costs about ten more
operating points a sample, some 25 minutes of CI on 8 cores for the 200
samples. Not adopted yet; hold_snm stays in signoff/pending.

Controller bench slips
----------------------

Icarus could not pass a string parameter down through another parameter
("Unable to bind variable"), so the model's parameter file reaches it as the
macro MODEL_PARAMS. In the first cut the slot-boundary event fired at every
CLK rise, so half the requests overwrote each other and some rows were never
written; it now fires at boundaries only, and no row is read before it is
written. A SLEEP edge placed exactly at a sampling time was judged against
stale values in the zero-delay simulation, so the bench's SLEEP offsets sit
off CLK edges and sampling points. Reset releases do land on CLK edges, and
either outcome must pass there.

Model fit from a cell with estimated junctions
----------------------------------------------

The model's one-cell runs use spice/sram_cell.spice, whose junction areas were
estimates made before the cell was drawn. The drawn cell's are larger (the
access device's storage-node side is 0.0968 um2 extracted against 0.0588 um2
estimated, and the junctions on VSSV 7 % more), and when hot those junctions
set V_SL. At fs_hot the fitted model gave V_SL 189 mV and 267 pA against the
extracted core's 134.5 mV and 414 pA, 35.5 % apart. The schematic cell now
carries the drawn cell's junction areas, as its extraction gives them (LVS
does not compare them), and the model bench at fs_hot then gave 1.37 %.
A second fault showed on the way: with V_SL as low as 144 mV the fit's window
reached below the clamp sweep's first point (0.1 V), and the bench reported
too few held points where the cells held at all of them. The window now counts
only points that both sweeps cover.

Model fit and reference at -40 C
--------------------------------

At ss_cold and sf_cold the model's one-cell runs carry about 100 fA, and the
current that the two cells draw and the current that they return differ by 5
to 7 % (at ss_cold, 0.54 V: 180 fA drawn, 167 fA returned; at sf_cold, 0.56 V:
123 and 116 fA). The model bench's 5 % check refuses the run and prints no
figure. Where the rest of the current goes has not been found. Lowering abstol made the
solves land on the metastable root more often (11 of 46 points at 1e-21).
Before that, with ngspice's default abstol of 1 pA, a one-cell sweep stopped
iterating early and its current jumped by 25 %, so the cell runs use abstol
1e-18 and vntol 1e-12. A .dc sweep at ss, -40 C carried both cells onto their
metastable root at 0.58 V, so the cell runs solve one operating point a step
and leave out, and count, points on that root. model_leak stays in
signoff/pending at the two cold corners.

Model fit at -40 C: the meters' rounding
----------------------------------------

The current missing from the one-cell runs at the cold corners was the
solver's rounding, not a path that no meter sees. We printed every meter of
the ss_cold runs at 0.54 V, first for the cell as it stands and then in a
flattened copy with a meter on every terminal of every device. The cell
storing one drew 700.8 aA from VDD and returned 654.0 aA on the source line
and 0.09 aA on VSS. Each PMOS carried 26 to 28 aA into its body meter that
left by no other terminal (the on pull-up's was exactly 2^-55 A), while every
NMOS, with its body at ground, balanced within 0.03 aA. With the same deck
moved so that VDD was the reference node, the PMOS balanced and 27.8 aA moved
onto each NMOS body. The gap was 45, 51 and 57 aA at gmin 1e-21, 1e-18 and
1e-15, so it was no gmin path. The kit's devices have a body network
(rbodymod 1, 50 ohm), some 0.02 S, and at a body 1.62 V from the reference
node the rounding of a solve leaves that much on the body's meter.

Fix: the one-cell deck is run three times, each time with the reference node
where one group of meters sits, and each meter is read from its own run:
VSS for the substrate and word-line meters, VDD for the supply and bit-line
meters, and the source line for its own meter. The hold check uses all three
runs. The cells' two meter sums at ss_cold, low gmin, per pair of cells:

.. list-table::
   :header-rows: 1

   * - Reference node
     - Drawn at 0.70 V
     - Returned at 0.70 V
   * - VSS
     - 119.26 aA
     - 56.55 aA
   * - VDD
     - 54.49 aA
     - 52.04 aA
   * - source line
     - 106.47 aA
     - -22.00 aA
   * - each meter from its own run
     - 54.49 aA
     - 54.50 aA

Four more faults showed on the way, each at ss_cold.

- With VDD as the reference node the first point (source line at VSS) failed
  Newton from every start we tried and gmin stepping left both cells on
  their metastable root, while the next point held. The awake current is
  therefore read from the grounded run's first two points, where the cells
  draw about 0.3 pA against 50 aA of rounding.
- At 0.82 V the two cells carry 2.4 aA, and gmin 1e-20 added 0.13 aA to it,
  over the 5 % that the two solves may differ. The one-cell runs now start at
  gmin 1e-22 (pair 1e-22 and 1e-21).
- The signed fit of the source current, at a scale of half the clamp's
  current at V_SL, missed a point by 3.3 %, because the current falls three
  decades inside the window and asinh turned linear at its low end. The fit
  now tries four scales (0.5, 0.05, 0.005 and 0.0005 of that current) and
  keeps the one that misses least. With the narrower window below, the four
  miss by 0.94, 0.30, 0.04 and 0.04 % at ss_cold, where the fit keeps 0.005,
  and by at most 0.19 % at tt, sf_cold and ff_hot.
- The footer's current steps unevenly between 0.56 and 0.62 V at ss_cold
  (1.87, 2.09, 2.62, 3.07 fA), the same with reltol 1e-6, and a quartic of its
  log over 0.15 V each side of V_SL missed it by 4.1 %. The fit window is now
  0.10 V each side (0.4 %).

Model reference at -40 C by load line
-------------------------------------

With the one-cell runs mended, the model bench's reference (a free operating
point of the core with 256 nodesets) left every cell of the low gmin solve
on its metastable root at ss_cold, after 4 minutes of CPU. The reference now
runs the snm bench's own deck (benches/snm.sp, its one-sided holds and its
sweeps, written by the model bench with the kit and the extracted core from
signoff) and judges its fine sweeps with scripts/load_line.py as the snm
bench does. Two details differ.

The level is taken again on the current itself, linearly between the two
bracketing points of each fine sweep. The asinh form of load_line.py put it
3.2 mV high at tt (518.77 against 515.53 mV, where the current near the level
is about a picoamp) and 2.7 mV high at sf_cold. A cubic through the five
points of each sweep lies within 0.03 mV of the linear level at tt, sf_cold and
ss_cold. At tt the model's error read 2.77 % with the asinh level and 0.009 %
with the linear one.

The sleep current comes from a second run at that level with VSS at ground
(the source line held there, one operating point a gmin). In the sweeps the
VSS meter sits on the rail, 0.69 V below the grounded source line at ss_cold,
and it swung by 2 pA between points, some 300 times the array's current. The
cells and the holds are checked at both operating points, and the two
currents must agree within 5 %.

Results (model bench, ``signoff sim``, extracted core, one corner a run):

.. list-table::
   :header-rows: 1

   * - Corner
     - leak_error_pct
     - Model, transistors
     - V_SL, model and transistors
     - CPU in simulations
   * - tt
     - 0.0094 %
     - 4642.1, 4642.5 fA
     - 515.55, 515.53 mV
     - 84 s
   * - ss_cold
     - 0.23 %
     - 9.183, 9.162 fA
     - 688.02, 688.26 mV
     - 107 s
   * - ff_hot
     - 0.49 %
     - 673.3, 676.6 pA
     - 507.41, 505.55 mV
     - 73 s
   * - sf_cold
     - 0.0078 %
     - 479.16, 479.12 fA
     - 470.72, 470.68 mV
     - 81 s
   * - fs_hot
     - 1.39 %
     - 408.4, 414.1 pA
     - 143.96, 134.63 mV
     - 215 s

At fs_hot the first points of the reference's coarse sweep needed a transient
operating point. The snm bench takes them as they come, and so does the model
reference now, because every point up to the crossing is judged. They cost
150 s of the 215 s there. Timed by hand at tt, the bench's ngspice runs took
62 s for the read run (its first read, 21 ns at a 20 ps step), 7.6 s for the
reference's sweeps, 8.2 s for its operating points at the level, 3.6 s for the
three one-cell runs and 0.2 s for the footer. Five corners came to 560 s of
CPU, most of it the read runs and the fs_hot sweeps.

Model hold limit
----------------

The model's hold limit came from the highest held point of a one-cell sweep
that stopped at 0.9 V, and V_SL was solved inside that sweep, so the model
could never lose its data. The one-cell runs now sweep the source line from
0 V to one step short of VDD, and the hold limit is VDD less the first level
at which a cell fails in both gmin solves of the grounded run. The model's
retains() holds only while VDD - VSSV stays strictly above the limit.

Near the failure the cells' gain is low, and Newton from the previous point
failed there, down to transient operating points (ss_cold, from 1.26 V on). A point that needed a fallback counts as lost in that solve, and
the runs must converge directly at every point below the clamp sweep's end
(0.9 V), where the currents come from. To tell which point fell back, the
deck marks each operating point in the log from a shell, because ngspice's
own echo is buffered and came out of order with the solver's notes.

.. list-table::
   :header-rows: 1

   * - Corner
     - First failure
     - hold_limit_v
   * - tt
     - 1.74 V
     - 0.06 V
   * - ss_cold
     - 1.36 V
     - 0.26 V
   * - ff_hot
     - 1.90 V
     - 0.08 V
   * - sf_cold
     - 1.34 V
     - 0.28 V
   * - fs_hot
     - 1.38 V
     - 0.24 V

The planted fault row_on_vss with the core drawn
------------------------------------------------

The fault puts a pull-down's source on VSS in spice/sram_cell.spice, the cell
from which the model's one-cell runs come. With the core drawn, that schematic
is also the reference that the extracted core is matched against, so the
patched copy loses the match, and the extracted netlist keeps none of the
schematic's net names. The model bench then cannot set or check a cell and
stops before it prints (run by hand on a patched copy at tt). A crash is not
a catch, so the fault has no [[fault]] entry yet and stands in
signoff/pending.

The planted fault cell_junctions_prelayout
------------------------------------------

The circuit fault on the model is now the slip that keeps the drawn core's
match to its schematic: the cell's junction areas in spice/sram_cell.spice
put back to the estimates made before the cell was drawn
(tests/faults/cell_junctions_prelayout.patch). LVS does not compare junction
areas, and the model's one-cell runs read that file at run time. On a patched
copy of the project, ``signoff sim`` of the model bench at fs_hot printed
35.48 % (model 267.2 pA and V_SL 188.72 mV, extracted core 414.1 pA and
134.63 mV), against 1.39 % on the clean copy, so model_leak fails there. The
copy was not run at the other corners. row_on_vss, which lost the core's match
and stopped the bench, was removed with its patch.

Word-line path over the half cycle at ss_n40C_1v60
--------------------------------------------------

With ss_n40C_1v60 added to the flow's corners, setup slack at that corner was
-0.188 ns (``make flow``). The failing path ran from PRE_N_FAR, which returns
1.5 ns into P1, through the three-input row enable gate, the row gate buffer
(buf_4) and a fan-out buffer that the flow had added for its 17 loads, to a word
line. That left about 1.2 ns for four cells. Splitting the buffer into two
drivers of nine and eight loads removed the fan-out buffer, but the resizer then
swapped both RTL buf_4 for buf_6, which the flow script refuses, and cold
still missed by 0.161 ns.

Fix: the row gate drivers are sky130_fd_sc_hd__and2_4 cells that take
``phase1 & access`` and PRE_N_FAR, so the late input passes two cells to a word
line. The cold corner's setup slack is now 0.321 ns, and no RTL cell is
resized.

Cell states below the top level of the power bench
--------------------------------------------------

The power bench's first run stopped at once with an ``.ic`` syntax error: every
one of its 256 ``.ic`` cards named ``xdut.xcore.xr0c0.q`` and the like, which
the extracted core does not have. signoff gives the schematic's names to a
probe of a block that the deck places itself (the read bench's
``xcore.xr0c0.q`` becomes ``xcore.xr0c0_q``), but not to one inside an
included top level. The power bench's stimulus now names the extracted
nodes, ``xdut.xcore.xr0c0_q``, and its first transient solution showed all
256 cells in the checkerboard with Q and QB at the rails.

Read bench over its CPU budget
------------------------------

The read bench runs 25 times in CI (five corners for read_time and 20
mismatch samples at tt for read_mc and read_mc_errors), and one run at tt
took 265 s of CPU here against a budget of 72 s a run. Its log (``rusage``)
showed where the time went at tt: about 9 s reading the
kit's models, 29 s in the operating point and 226 s in the transient. The
operating point took only 28 Newton iterations, because the cells and the SR
latches are held by ``.ic`` and the bench has no nodesets, but each
iteration was slow because the default sparse solver spent most of its time
factoring the matrix of 12,669 equations. The transient took 2,145 steps of
20 ps (6,352 iterations), of which 132 s were factoring and 69 s evaluating
the devices.

Fix: the bench uses KLU, a truncation tolerance of 0.5 in place of 7, and a
100 ps maximum step. KLU alone gave the same sense_ns to 0.1 ps at tt and cut
the run to 93 s. The step was then chosen by a refinement against the former
20 ps step, and against a 10 ps step because the 20 ps step turned out to be
1.1 to 3.1 ps from it. Every figure must stay within 5 ps of the references.
That is 0.2 % of the 2.5 ns limit and about the 20 ps step's own error, and it
is far below the 2.2 ns margin of the worst corner. The table gives sense_ns
in ns, each from one run on the extracted core. The 20 ps figures away from
tt are those of the CI run recorded in doc/record (commit 908f7ed), whose deck
and netlist are those used here; at tt the same figure was reproduced to 0.1
ps with both solvers.

.. list-table::
   :header-rows: 1

   * - Corner or sample
     - 20 ps (former)
     - 10 ps, KLU
     - 30 ps, KLU
     - 100 ps, KLU, trtol 1
     - 100 ps, KLU, trtol 0.5 (adopted)
   * - tt
     - 0.1825
     - 0.1804
     - 0.1854
     - 0.1813
     - 0.1801
   * - ss_cold
     - 0.2782
     - 0.2771
     - 0.2785
     - 0.2798
     - 0.2763
   * - ff_hot
     - 0.1351
     - 0.1320
     - 0.1377
     - 0.1322
     - 0.1319
   * - sf_cold
     - 0.2186
     - 0.2181
     - 0.2183
     - 0.2192
     - 0.2160
   * - fs_hot
     - 0.2588
     - 0.2577
     - 0.2632
     - 0.2599
     - 0.2586
   * - tt, sample 1
     - 0.1873
     - not run
     - 0.1888
     - 0.1862
     - 0.1844
   * - tt, sample 2
     - 0.1874
     - not run
     - 0.1891
     - 0.1878
     - 0.1849
   * - tt, sample 3
     - 0.1849
     - not run
     - 0.1858
     - 0.1838
     - 0.1827
   * - tt, sample 4
     - 0.1848
     - not run
     - not run
     - 0.1847
     - 0.1825

Every run read 0 bits wrong. At tt, KLU with the default tolerance gave
0.1829 ns at 25 ps, 0.1906 ns at 50 ps and 0.1914 ns at 100 ps, so with trtol
7 the figure drifts as the step grows, because the step stays at its maximum
through the sense amplifier's fast edge. With trtol 1 the step shrinks at
each edge by itself (0.1815 ns at 50 ps, 0.1813 ns at 100 ps and 0.1819 ns at
200 ps), but at ss_cold and fs_hot it stayed 2.7 and 2.2 ps from the 10 ps
run. With trtol 0.5 every corner is within 2.1 ps of the 10 ps run (sf_cold,
the others within 0.9 ps) and within 3.2 ps of the 20 ps run (ff_hot, where
the 20 ps run is itself 3.1 ps off). The four mismatch samples moved by
-2.2 to -2.9 ps from the 20 ps run, about as much as the typical corner.

CPU time of one run at tt (user time of ``signoff sim``, other simulations on
the machine):

.. list-table::
   :header-rows: 1

   * - Options
     - Steps
     - Newton iterations
     - CPU time
   * - sparse solver, 20 ps (former)
     - 2,145
     - 6,380
     - 265 s
   * - KLU, 20 ps
     - 2,145
     - 6,379
     - 93 s
   * - KLU, 25 ps
     - 1,725
     - 5,180
     - 72 s
   * - KLU, 30 ps
     - 1,448
     - 4,350
     - 63 s
   * - KLU, trtol 1, 100 ps
     - 526
     - 1,834
     - 37 s
   * - KLU, trtol 0.5, 100 ps (adopted)
     - 572
     - 2,069
     - 42 s

The window stays at 42 ns. Nothing measured lies before 5 ns or after the
second fall of SAE at 40.3 ns, and shifting every source 4 ns earlier gave the
same figure (0.1825 ns at 20 ps, 0.1829 ns at 25 ps) with 12 % fewer steps,
but at a 100 ps maximum step the quiet start costs only about 50 steps. The
operating point is left as it is. The model bench's read run copies this
bench's body, so it now runs with KLU and trtol 0.5 too, at its own 20 ps
step. One model bench run at tt gave the same leak_error_pct (0.2167 %), and
its fitted sae_to_so_ns moved from 0.1825 to 0.1804 ns, the 10 ps run's
figure (85 s of CPU for the whole model bench). The other corners of the
model bench were not run again.

Source line level at -40 C by load line
---------------------------------------

The free operating points that set V_SL at -40 C stopped early on VSSV, the
one node that floats on femtoamps, at ngspice's default current tolerance
(see "Hold margin at -40 C with the source line forced"). The snm bench now
holds VSSV with a source and takes V_SL where that source's current crosses
zero (scripts/load_line.py). A coarse .dc sweep in 50 mV steps over the
temperature's range of V_SL places two fine sweeps in 10 mV steps, one at
gmin 1e-20 and one at 1e-19, all at abstol 1e-18. The crossing is
interpolated between the two bracketing points on asinh of the current in
femtoamps. The two crossings must lie within 5 mV, every cell must hold its
state at every point up to the crossing, and the current must move the same
way at every step. The hold butterfly then runs at the higher crossing as a
.dc sweep of the cell's two halves in a deck of their own, which
scripts/snm.py writes from the run's own header (models, corner, temperature,
supply and seed), so the halves carry a mismatch draw of the sample's seed.

Four things failed on the way.

The forcing current was only good to some 25 fA. With the source at the level
(about 0.7 V), the branch current is a sum over some 0.1 S of on pull-downs at
that potential, and its rounding alone is of the order of the array's whole
current at -40 C. Two sweeps of the same sample (ss_cold, -40 C, sample 2)
started 4 mV apart gave crossings 31 mV apart, a sweep after another sweep in
the same run settled up to 60 fA away, and 7 of the first 12 samples at
ss_cold gave either no crossing or a current that turned back. The gmin check
did not see it, because both solves round alike. Fix: VSSV sits at ground and
the rail under every other source of the bench is swept below it, so no large
conductance sits at a large potential on the measured node. The same two
sweeps then agree to 0.03 fA, and the current falls smoothly through zero
(sample 2 crosses at 685.7 mV, where the held source had given 707 to 738 mV).
The reviewers' crossing of 740 mV for sample 12 came from the same kind of
forced source and may carry the same error.

Every sweep point costs about as much as an operating point. In this ngspice
the nodesets slow every iteration of a DC solve of the core, 0.2 s an
iteration with 256 nodesets against 6 ms with none, and a point takes about 20
iterations at abstol 1e-18. Setting only the high node of each cell
(benches/checkerboard_high.inc) costs two thirds as much as both nodes and
gave the same current (35.39 against 35.40 fA at 0.70 V, sample 1). KLU is
four times faster an iteration, but put storage nodes 20 uV off and the
current 19 % off, so the benches keep the default solver. A 1 Mohm resistor
holding each cell to its rail, in place of the nodesets, ran at 7 ms an
iteration but moved the current by 24 fA. That was measured with the source at
the level, so it may be the rounding above; it was not tried again.

With the source at the level, the coarse sweep's 50 mV steps put its crossing
up to 15 mV away from the fine one. With the grounded source line the two fall
within 3.4 mV (42 runs), and the fine sweeps keep their reach of 25 mV each
side.

With the grounded source line, the snm bench printed a margin for 20 of 20
samples at ss_cold, -40 C (mean - 3 sigma 304.8 mV, V_SL 599 to 731 mV) and
for 20 of 20 at fs_hot, -40 C (336.0 mV, V_SL 609 to 750 mV), and for both
samples of a check at fs_hot, 85 C (V_SL 158 and 162 mV). These runs were
``signoff sim`` on the extracted core, outside CI. The other corners and
temperatures were not run with the new bench. A sample takes 75 to 143 s of
analysis at ss_cold, -40 C (106 s on average, with other jobs on the machine)
and 65 to 128 s at fs_hot, -40 C, against a target of 12 s. The halves'
butterfly takes 0.11 s of it. The rest is the core's 20 sweep points, each
about 20 Newton iterations at 0.2 s, and the nodesets set the cost of an
iteration. At that rate the 200 hold_snm samples would take some 6 CPU-hours
of CI, so fewer points (a reach of 15 mV each side would do, since the coarse
crossing fell within 3.4 mV of the fine one) and a cheaper way to start the
cells are still needed.

The coarse sweep's range at -40 C first ran from 500 to 850 mV, and at sf_cold
(fast NMOS, so a strong clamp) the nominal cell's current did not cross zero
there: V_SL is 470 mV. With the start moved to 200 mV, nominal runs at sf_cold
and ss_cold, -40 C, printed 381.5 and 378.4 mV (V_SL 470 and 689 mV); tt and
ff_hot at both temperatures and sf_cold at 85 C had printed 413 to 530 mV with
the first range. The start was then set to 300 mV to save sweep points, which
keeps sf_cold's level inside but was not run again.

In the first CI run with the load line (commit 36622f6) the hot coarse sweep,
50 to 550 mV, missed one sample: ff_hot, 85 C, sample 1, whose level is
552.5 mV. The hot range now ends at 750 mV, and that sample then printed
444 mV (one run of samples 1 and 2 outside CI).

The wake bench was given the same sweeps, first with the source line held
through a 1 ohm resistor at the level and then with the grounded source line
(the column blocks, kit cells and sources of the bench on a rail of their own,
from generated copies of its includes). At ss_cold the first point of the
coarse sweep failed direct Newton, gmin stepping and source stepping both
times, and the first version fell back to a transient operating point at every
point and had not finished its coarse sweep after 13 CPU minutes. This is the
failure of "Wake bench at ss_cold, second round": the leak bench's core and
precharge converge at that corner, and adding the write drivers makes it fail.
Their two off devices in series leave a node that floats on femtoamps, the
likely cause, which was not checked. The wake bench is back to its free
solves, and wake_time and wake_read stay in signoff/pending at ss_cold.

Wake bench at ss_cold, fourth round
-----------------------------------

The wake bench now finds V_SL as the snm bench does, from the crossing of a
load line, and starts its transient there. VSSV is held at ground through
Bforce (1 S to a zero-volt source, Vforce) and the rail under every other source
and ground pin of the bench is swept below it: the supply, the column blocks,
the Q latches, the footer gate, the drivers and the idle word lines (generated
copies of the includes, benches/columns_rail.inc and
benches/idle_rows1_rail.inc). Cells and SR latches start from one-sided holds on
their high nodes (benches/checkerboard_hold_released.inc and
benches/so_word0_hold.inc). A coarse .dc sweep places fine sweeps in 10 mV
steps 20 mV each side, at gmin 1e-19 and 1e-20, all at abstol 1e-18.
scripts/wake_check.py reads the sweeps through scripts/load_line.py, so the
crossing is interpolated on asinh of the current, the two crossings must lie
within 5 mV, every cell must hold its state and the holds must carry nothing at
every point up to the crossing, and the current must move the same way at every
step. The deck interpolates the low gmin crossing the same way to start its
transient, and the post script refuses a transient whose VSSV starts more than
0.5 mV from it.

The transient runs in the sweeps' frame. The rail is set to minus the crossing
with ``alter``, so the operating point is the sweeps' circuit at the level, and
Bforce and the holds are scaled by HOLD_ON, which falls to zero in the first
picosecond. The waveforms are taken from the rail in the post script.

Four things failed on the way, all on the same deck (extracted core, the
column blocks as schematics, ``signoff sim`` outside CI).

- With the kit cells in the deck, KLU met a singular matrix ("check node vdd")
  at most sweep points at tt, and gmin stepping, source stepping and a
  transient operating point followed, with or without a shunt of 1e17 ohm on
  every node. Taking the kit cells out (the footer gate and the drivers
  replaced by 500 ohm to the rail) let every point converge directly under
  KLU with the shunt, and Sparse converged with them in (770 iterations, 48.8 s
  for 15 points at tt), giving the same current to 0.4 %, 0.06 mV of level.
  At ss_cold it was the other way round: under Sparse the first point failed
  dynamic and true gmin stepping, and under KLU with the shunt every point
  converged after dynamic gmin stepping. The deck therefore picks KLU below
  25 C and Sparse above, in its control section, and keeps the 1e17 ohm shunt.
- Taking the kit cells out of the sweeps alone, with ``.if`` on a parameter
  set again by ``alterparam`` and ``reset``, broke the kit's own parameters:
  with ``.if`` in the deck, ngspice evaluated the kit's .param lines in order
  and reported rrdl, cp1f and others undefined.
- The first transient started from the rail at ground, with VSSV held at the
  crossing by ``.ic`` through its operating point. At ss_cold that operating
  point failed gmin and source stepping, fell back to a transient one, and
  left VSSV at 582.0 mV against the crossing's 687.6 mV. The post script
  refused the run. With both nodes of every cell held by ``.ic`` the same
  operating point was still in gmin stepping when it was stopped, and at
  ff_hot that version's transient took 482 s. A fresh operating point of the sweeps' circuit at the level converged
  directly, so the transient moved to that frame.
- The nutmeg scripting in this ngspice has no sgn(), so asinh is written as
  ln(x + sqrt(x * x + 1)).

Figures, one ``signoff sim`` run a corner of the committed deck, outside CI.
The analysis times are ngspice's own, from each run folder's run.log, and each
run also spends about 8 s reading and expanding the netlist:

.. list-table::
   :header-rows: 1

   * - Corner
     - wake_time
     - wake_read
     - V_SL, low / high gmin
     - Analysis time (sweeps + transient)
     - Last CI run
   * - tt
     - 0.4924 ns
     - 0 bits
     - 518.8 / 518.8 mV
     - 93.1 + 54.1 = 147.2 s
     - 0.49 ns, 0 bits
   * - ss_cold
     - 0.8435 ns
     - 0 bits
     - 687.6 / 687.5 mV
     - 65.0 + 56.8 = 121.8 s
     - no figure
   * - ff_hot
     - 0.4140 ns
     - 0 bits
     - 509.2 / 509.2 mV
     - 80.2 + 52.7 = 132.9 s
     - 0.41 ns, 0 bits
   * - sf_cold
     - 0.7515 ns
     - 0 bits
     - 473.4 / 473.4 mV
     - 71.7 + 54.3 = 126.1 s
     - 0.751 ns, 0 bits
   * - fs_hot
     - 0.4359 ns
     - 0 bits
     - 132.7 / 132.7 mV
     - 84.3 + 57.6 = 141.9 s
     - 0.44 ns, 0 bits

The worst corner stays sf_cold at 0.7515 ns against the 20 ns limit, and every
corner read 0 errors. At ss_cold the bench now prints 0.8435 ns and 0 errors,
where the third round's unjudged run gave 0.85 ns from free solves at 696.1
and 703.2 mV. The two gmin sweeps agree to 0.1 mV at ss_cold and to better
than 0.05 mV at the other corners.

The five runs took 670 s of analysis, about 11.8 CPU-minutes with the netlist
reading, against a target of 10. The transients take 275 s of it (53 to 58 s
each for some 910 points at the 100 ps maximum step), the hot sweeps 258 s
(25 points under Sparse, about 50 Newton iterations and 3.5 s a point) and the
cold sweeps 137 s (21 points under KLU, 15 and 17 of them after dynamic gmin
stepping). A coarse sweep of 100 mV steps at 27 and 85 C (8 points in place of
15) saved only 3 s at tt (89.8 s against 93.1 s), because a point then took
5.0 s in place of 3.7 s, and it moved the crossing by 0.4 mV, so the deck keeps
50 mV.

The crossing between the two bracketing points of a 10 mV step depends on the
interpolation. Linear in the current, the low gmin sweeps cross at 515.5 (tt),
688.3 (ss_cold), 505.6 (ff_hot), 470.7 (sf_cold) and 134.6 mV (fs_hot), 3.7 mV
below to 1.9 mV above the asinh levels in the table. The asinh form suits a
current that spans decades over a step (ss_cold), and the linear one a current
near a picoamp (tt, ff_hot). The difference is at most 1.5 % of the swing that
the wake-up discharges (1.9 mV of 133 mV at fs_hot), against a limit 26 times
the worst figure, so the bench keeps asinh, as the snm bench does.

A longer transient step does not stand. At sf_cold, the corner with the
longest wake-up, the same deck with maximum steps of 50, 100 and 200 ps gave
0.7398, 0.7515 and 0.7689 ns, read 0 errors each and took 118.3, 54.3 and
35.5 s of transient analysis. The 200 ps step sits 29 ps off the 50 ps
reference, over the 20 ps that a refinement run allows, so the deck keeps
100 ps, 11.7 ps off.

Hold bench over its CPU budget
------------------------------

In the CI run of commit 36622f6 the snm bench took 369 CPU-minutes for the 200
hold_snm samples, about 110 s a sample against a share of 12 s. We took the
deck of that run's tt, 85 C, sample 1 apart by hand (ngspice with the bench's
start-up, ``rusage all`` after each analysis, outside CI):

.. list-table::
   :header-rows: 1

   * - Analysis (Sparse)
     - Points
     - Iterations
     - Analysis time
     - Of it, matrix load
   * - coarse sweep with the nodesets
     - 11
     - 150
     - 34.0 s
     - 28.2 s
   * - the same sweep without nodesets
     - 11
     - 119
     - 6.9 s
     - 0.9 s
   * - first point alone, with the nodesets
     - 1
     - 12
     - 4.3 s
     - 2.3 s

So the nodesets cost about 0.19 s an iteration at every point of a sweep, not
only at its first, and a point takes 10 to 14 iterations whether it is solved
from the point before or from scratch. Sparse's reorder of the 8,534 equations
took about 1 s each time, and a sweep reordered several times. The netlist
takes about 5 s to read and expand, so each ngspice run of the core carries
that once.

Fix, in benches/snm.sp:

- The cells start from one-sided holds (benches/checkerboard_hold.inc, written
  by scripts/gen_core.py) in place of the nodesets. Each is a current into the
  cell's high node, 10 mS times the amount by which the node sits below 90 %
  of the way from VSSV to VDD, and exactly zero above that. A solve with every
  cell in place is therefore a solve of the bare array. The deck writes the
  total hold current as the node ``held``, and scripts/load_line.py refuses a
  sweep where it exceeds 1e-18 A at any point up to the crossing.
- KLU in place of Sparse. On the tt, 85 C sweep above (one-sided holds, 50 mV
  steps) both solvers gave the same current at every point to four digits,
  and KLU took 2.1 s against 13.0 s for Sparse (run with pivtol 1e-30, which
  did not stop its reorders). The 19 % error noted for KLU in "Source
  line level at -40 C by load line" was met with the source at the level, whose
  rounding that section describes.
- The cold coarse sweep starts at 350 mV (it started at 300 mV) and, when its
  first current is already negative, goes back down to 50 mV in a second
  sweep. At ss_cold, -40 C, sample 1, the first solve with the holds needed
  gmin stepping, source stepping and a transient operating point (some 4,000
  iterations) at 150 and 300 mV, and converged directly at 0, 350, 600 and
  850 mV. A sweep up from 0 V needed gmin stepping at its second point
  (25 mV), and a sweep down from 850 mV at 350 mV. The way down was run once by hand on
  sf_cold, -40 C, sample 2 with the start moved to 500 mV, and gave the same
  figures as the normal run (360.64 mV, V_SL 471.11 mV).
- The fine sweeps reach 20 mV each side of the coarse crossing (five points)
  in place of 25 mV. Over the 199 samples of the CI run above, the coarse
  crossing lay 0.5 mV below to 3.4 mV above the fine one. Every second point
  of the same coarse sweeps (100 mV steps) would have put it 7 mV below to
  12 mV above, so the 50 mV step stays.

Two tries failed on the way. A linear hold (0.1 mS to VDD) switched off after
the first point of the sweep left every cell metastable at the next point,
because the next point was solved no closer to the held state than a solve
from scratch. A one-sided hold with its sign reversed acted as a negative
resistor and held the high nodes 160 mV below VDD, and V_SL came out 381 mV
where the CI run had 352 mV. That is why the post script now reads the hold
current instead of trusting the cells' split alone.

The interpolation stays as it was. The coarse crossing is linear in the
current, and the fine one is linear in asinh of the current over 1 fA. At
50 mV steps the asinh form is 19 mV off at tt, 85 C, where the current near
the level is tens of pA, while the linear form is 0.2 mV off.

With the fix, 20 runs outside CI (``signoff sim`` with ``--samples 2`` and
``--at temp=-40,85``, extracted core, every corner, ``-j 2``) printed a figure
each. The hold margin moved by at most 1.5 mV and V_SL by at most 4.4 mV
from the CI run's figures for the same samples. Their analysis took 3.0 to
6.2 s a sample (ss_cold, -40 C, sample 1 needed gmin stepping for one fine
sweep and took 6.0 s there, 7.9 s in a run alone). Timed by hand, one whole
ngspice run of the deck took 8.1 s of CPU at tt, 85 C and 10.7 s at sf_cold,
-40 C, and the post script with the halves' deck 0.5 s.

Word line raised by a reset during an access
--------------------------------------------

The controller bench's reset-during-access cases (RST_N asserted 1.5 ns into
each phase of a read and of a write) failed at first on both the RTL and the
routed netlist in Icarus: 14 failures and 25 unknown outputs on the RTL, 30
failures and 50 unknown outputs on the netlist. There were two causes.

A reset in P1 dropped PRE_N and the word line together, so precharge turned on
while the row was still open. The model spoils an open row under precharge, and
the next read of row 8 gave an unknown Q on both the RTL and the netlist.

A reset in P2 raised a word line in the netlist. RST_N clears ring_r and ring_f
through their own reset pins. When ring_r cleared first, the ring passed through
(0,1), which is P1, with access still set and PRE_N_FAR still high, so WL[10]
rose as precharge came on and row 10 read back unknown. In the routed block
ring_f's reset pin sits one fan-out buffer further from reset_n than ring_r's
(3.72 against 2.59 ns after the clock at ss_n40C_1v60), so in silicon this
state can last about 1 ns.

Fix: the row enable takes access through a kit and2 (access_gate) whose second
input is RST_N. RST_N falls ahead of reset_n and of every flop that reset_n
clears, so the word lines and WE are low before the ring or PRE_N move. RST_N is
a false path and rises while the ring is still held in P0. With the fix, both
runs gave 0 failures and 0 unknown outputs (64,380 checks on the RTL, 64,412
on the netlist), and the flow at tt gave 0 violations, 0.333 ns of setup slack
at the cold corner and 0.096 ns of hold slack at the fast corner.

We first put RST_N, and then reset_n, into the decode of row_armed itself.
Synthesis then added the third input on the late path from ring_f, and the
setup slack from ring_f to WL[13] at ss_n40C_1v60 fell to 0.070 ns (0.097 ns
with reset_n). As an instantiated kit cell, the gate stays on the early path
from access.

These runs used a stand-in parameter file for the model (straight-line
currents, with the split rate and sense delay recorded at tt), because the
fitted one needs the model bench's SPICE runs. On the new netlist the power
bench at tt (whole controller as transistors, outside CI) gave 407.5 uW
active, 1.349 uW asleep and 0 errors, against 404.5 uW, 1.349 uW and 0 in
the CI run of commit 36622f6. The macro bench's refinement and the mixed
bench's comparison with the all-transistor one above ran on the netlist
before the gate and were not run again.

Leak bench's time
-----------------

The leak bench runs at every corner and at -40, 27 and 85 C for the
temperature rows, about 16 runs a CI run, and one run of its four operating
points took about 130 s of CPU (ss_cold, three temperatures in 386 s). The
cause was the one the hold bench had: the checkerboard's nodesets are loaded
at every Newton iteration, and Sparse reorders the core's matrix at each
solve. The bench now starts the cells from the same one-sided holds as the
hold bench (benches/checkerboard_hold.inc) and uses KLU. scripts/leak.py
refuses a solve whose holds carry more than 1e-18 A in all, because that
current would pass the meter as leakage.

The same runs at ss_cold (27 and 85 C) and at tt and fs_hot (85 C), with the
old deck and the new one (``signoff sim``, extracted core, outside CI), gave
the same figures to five digits: sleep_ratio 0.229385 against 0.22939 at tt,
0.715752 against 0.71575 at fs_hot, 0.578875 against 0.57887 at ss_cold, and
V_SL within 0.05 mV. Three temperatures at one corner now take 41 to 76 s of
CPU in place of 386 s.

At -40 C the footer-off solves still fail the two-gmin check at ss_cold
(V_SL 60.3 mV apart) and fs_hot (125.0 mV), as the free solves did before,
so the stretch rows leak_temp and vsl_temp have no figure there. The sleep
level at -40 C needs the load line of the hold bench, which this bench does
not use yet.

Leak bench asleep by load line, first attempt
---------------------------------------------

The leak bench's footer-off level at -40 C was moved onto the hold bench's
load line (VSSV held at ground, the rail under every other source swept,
coarse and fine sweeps at gmin 1e-19 and 1e-20), with the sleep current read
by the core's ground meter. Runs at tt, outside CI, extracted core:

- With KLU, the meter's current was wrong wherever its source sat on the
  rail, even with the rail at 0 V. Footer on at 27 C, the meter read
  0.847 nA against 0.333 nA from the supply, with every node voltage equal
  to 1e-16 V to a deck with all sources on ground, which read 0.3326 nA.
  Along the cold sweep the meter and the supply swung by picoamps from point
  to point. The same rail deck with Sparse read 0.3326 nA, so the error lies
  in the branch currents that KLU returns for sources on the rail. The hold
  bench reads only the forcing source, which sits on ground, and its KLU
  figures matched Sparse to four digits.
- With Sparse throughout, and the meter read in two operating points with
  the rail back at ground and VSSV held at the crossing, the three
  temperatures at tt printed: V_SL 680.6, 518.8 and 350.8 mV at -40, 27 and
  85 C, against 679.7, 515.3 and 354.4 mV from the free solves, and
  sleep_ratio 0.2291 at 85 C against 0.2294. The run took 282 s of CPU for
  the three temperatures, about six times the free solves with KLU.
- Switching from Sparse to KLU for the sweeps with ``option klu`` inside
  the control block did not shorten the run, and at 27 C its coarse sweep
  missed the crossing.

The bench therefore keeps its free solves. At 85 C, where the array carries
hundreds of picoamps, they agree with the crossing at every corner. The
Sparse load-line deck above, run once at each corner at 85 C (extracted
core, outside CI), against the free solves of the bench as committed:

.. list-table::
   :header-rows: 1

   * - Corner, 85 C
     - V_SL, free solves
     - V_SL, crossing
     - sleep_ratio, free solves
     - sleep_ratio, crossing
   * - tt
     - 354.4 mV
     - 350.8 mV
     - 0.2294
     - 0.2291
   * - ss_cold
     - 173.0 mV
     - 170.8 mV
     - 0.5789
     - 0.5785
   * - ff_hot
     - 505.6 mV
     - 509.3 mV
     - 0.0710
     - 0.0721
   * - sf_cold
     - 428.0 mV
     - 431.4 mV
     - 0.0802
     - 0.0813
   * - fs_hot
     - 134.5 mV
     - 132.7 mV
     - 0.7158
     - 0.7152

Every corner lies within 3.7 mV, inside the 5 mV that the two-gmin check
allows. The stretch rows leak_temp and vsl_temp still have no figure at
ss_cold and fs_hot, -40 C, where the free solves fail that check.
Free solves at abstol 1e-18 (the bench as committed, abstol set before the
footer-off solves, one run each at -40 C outside CI) printed at tt (V_SL
679.2 mV, within 1.5 mV of the crossing) but left VSSV 175.7 mV apart between
the two gmin solves at ss_cold and 174.1 mV at fs_hot.


Controller's clock power with the kit cells' own capacitance
------------------------------------------------------------

Every bench that held the controller took its kit cells from the kit's plain
SPICE netlist, which has no junction areas and no wiring inside the cells,
and the routed wiring between the cells was not simulated at all. The
controller's switched capacitance was therefore far too low, and the power
bench passed at 407.5 uW.

One flop and one buffer at 100 MHz, 50 ps clock edges from an ideal source,
D held, tt (scratch decks through ``signoff sim``, outside CI) show the size
of the gap:

.. list-table::
   :header-rows: 1

   * - Cell
     - Plain netlist (uW)
     - Extracted from the kit's layout (uW)
   * - sky130_fd_sc_hd__dfxtp_1, clock only
     - 1.70
     - 4.22
   * - sky130_fd_sc_hd__edfxtp_1, enable low
     - 1.72
     - 4.82
   * - sky130_fd_sc_hd__clkbuf_16, unloaded
     - 13.00
     - 17.88

The power bench at tt, outside CI, on the same routed controller (the gated
clock from a dlclkp_4 into a tree of five clkbuf_16 and three clkbuf_1 dummy
loads, 33 flops clocked every period):

.. list-table::
   :header-rows: 1

   * - Kit cells
     - Whole macro (uW)
     - Controller (uW)
   * - plain netlists
     - 407.5
     - 307.5
   * - extracted from the kit's layouts
     - 610.2
     - 510.0
   * - extracted, and the flow's routed wiring
     - 644.2
     - 543.9

The last run had a 0 V meter on every controller cell. The clock tree's five
clkbuf_16 drew 142.4 uW with the wiring they drive, the 20 address and data
flops (edfxtp_1, clocked every period although they load only at a slot
boundary) 126.7 uW and the 12 dfrtp_1 72.1 uW. The design's budget for the
controller's flops and clock was 150 uW.

Fix, in two parts. The configuration takes every kit cell from its layout
(``parasitics = "c"``), and the controller's netlist carries each routed
net's total capacitance from the flow's own extraction (6_final.spef) as a
capacitor to VSS, so the power bench shows the controller's real load. Then
the clock network was mended at its cause:

- The sleep gate is a dlclkp_1. Two more dlclkp_1 sit on the gated clock. The
  boundary gate, enabled by phase3, gives one edge a slot to the sleep states,
  access, write and the four address flops, and the data gate, enabled by an
  accepted write, gives one edge a write to the 16 data flops, which are now
  plain dfxtp. Only the two synchronisers, the ring and the two late flops
  see every CLK period.
- The clock tree is built of clkbuf_1 and clkbuf_2 only, with no dummy loads
  and no latency balancing between the gated and ungated trees
  (``CTS_ARGS`` in flow/config.mk).
- The requests carry a second minimum input delay, 0.3 ns against the CLK pin
  (flow/constraint.sdc), because the gated flops sample them later.

Each step was run through the flow and the power bench at tt (outside CI, a
0 V meter on every controller cell):

.. list-table::
   :header-rows: 1

   * - Controller
     - Whole macro (uW)
     - Note
   * - boundary and data gates, the flow's default tree
     - not simulated
     - sixteen clkbuf_8 in the tree
   * - the same, clkbuf_1 and clkbuf_2, latency balancing on
     - 443.8
     - three clkbuf_2 delay buffers in front of the ungated flops
   * - the same, balancing off
     - 435.4
     - A must be held 1.74 ns after the CLK pin's rising edge at
       ss_n40C_1v60 (the timer, inputs changing at the pin), against
       0.87 ns before the change
   * - data gate only, the slot-boundary flops back on the sleep gate's
       clock with their enables
     - 477.4
     - setup slack 0.166 ns at cold
   * - boundary and data gates, balancing off, requests held to the
       CLK pin (the design as it stands)
     - 459.5
     - 51 dlygate4sd3_1 on the request paths draw 36.3 uW

The last run read all its reads right and drew 2.77 uW asleep with CLK
running. Its controller drew 358.0 uW: dfrtp_1 57.7 uW, clkbuf_2 45.8 uW,
dfxtp 46.8 uW, dlygate4sd3_1 36.3 uW, and2_4 30.7 uW, dlrtp_1 29.0 uW, buf_8
23.9 uW, buf_2 21.2 uW and dlclkp_1 17.0 uW.

Macro bench's operating point with the routed wiring
----------------------------------------------------

Once the controller's netlist carried its routed wiring, the first CI run of
the repaired controller (commit e4280a9) failed the macro bench's operating
point at every corner within its first minute: ngspice found a singular
matrix at the CLK node and gave up after gmin and source stepping. Cause:
scripts/mixed_ctrl.py kept the 5.06 fF wire capacitor of CLK in the mixed
controller, but the macro bench drives CLK from a digital clock, so that
capacitor's node had no DC path. Fix: the split leaves out the wiring of the
pins that the bench drives from a digital source (tests/test_mixed_ctrl.py
holds a CLK wire in its small case). The wire's charge is not in the macro
bench, which measures no power; the power bench, which holds CLK as a node,
keeps it.

Wake bench at ss_cold with the kit cells from their layouts
-----------------------------------------------------------

The same CI run timed out the wake bench at ss_cold, the one corner whose DC
sleep state is hard to find: the first point of the fine sweep at gmin 1e-20
failed direct Newton, dynamic and true gmin stepping and source stepping, and
the transient operating point that ngspice falls back to had not finished in
the bench's 10 minutes. The bench's kit cells (the sixteen Q latches, the
footer gate and the drivers) are now the netlists extracted from the kit's
layouts, with their junction areas; the sweeps at tt took about as long
either way (131 and 121 s, ``signoff sim`` outside CI), so the change is in
convergence at -40 C, not in the work per point.

Fix: the low-gmin sweep allows 1,000 direct Newton iterations (``itl1``)
in place of 100, a limit on the solver's work, not on its accuracy. With it
``signoff sim`` at ss_cold took 410 CPU-s and printed a wake time of
0.9204 ns, 0 read errors and V_SL 687.6 mV; the same deck with 100 gmin steps
in addition printed the same figures. The run of that corner before the kit
cells were extracted printed 0.8435 ns: the footer gate and its buffer now
carry their own capacitance.

Macro bench at tt on the repaired controller
--------------------------------------------

``signoff sim signoff/sram16x16.toml macro_typ --corner tt``, the target of
``make``, run outside CI on commit 7b79fda (the repaired controller, its kit
cells from their layouts and its routed wiring, split by
scripts/mixed_ctrl.py into 114 transistor cells and the logic in Icarus), had
not finished when its 120-minute budget ran out (120 CPU-minutes of ngspice).
The same entry on the earlier controller with the kit's plain cell netlists
(commit 4729277) finished in 4,350 s. Not fixed, and the cause not analysed:
the run leaves no partial waveform, so this session has no figure for the
whole macro's accesses and retention on the repaired controller. The power
bench, with the whole controller as transistors, wrote and read its five
pairs right at tt in the recorded sign-off run and at ss_cold, ff_hot and
fs_hot outside CI (doc/datasheet.md); it holds no read after sleep.

CI over its CPU budget
----------------------

With the macro bench back to running its 12-minute budget at five corners,
``.ci/run`` on a clean clone of commit c02c498 passed in 70 minutes on eight
cores but took 276.1 CPU-minutes, against 200. A clean clone of commit
efaa678 had taken 167.7. The power bench grew from about 19 to about 30
CPU-minutes with the kit cells from their layouts and the routed wiring, and
the wake bench's five runs took 29.9 CPU-minutes against 11.8 before; the
read and snm benches were not timed on the earlier commit under the same
load, so the rest of the rise is not assigned. Not fixed; the row ci_cpu in
signoff/pending holds it.

A clean clone of commit d28f253, which adds the hold bench (30.7
CPU-minutes), took 204.8 CPU-minutes and 37 minutes. In that run the read,
snm and power benches took 16.0, 16.7 and 14.2 CPU-minutes, against 37.3,
36.5 and 30.5 in the run of c02c498, with the same figures. Why the same
benches took about half the CPU was not analysed; the runs may not have had
the same machine or the same load.

Request hold on transistors at ss_cold
--------------------------------------

The datasheet gave CEN, WEN, A and D 0.3 ns of hold after the CLK pin's
rising edge, the window that the flow times. On transistors at ss_cold that
is too short for D. The data flops' clock passes the sleep gate, the data gate
and two clkbuf_2 and reaches them 1.43 ns after the CLK pin there, and the two
dlygate4sd3_1 in a D path take 0.97 ns together for a rising edge, where the
kit's Liberty at ss_n40C_1v60 gives one of them about 0.95 ns. The timer reads
the Liberty, so it finds the hold met with the requests changing at the edge
itself.

The hold bench (benches/hold.sp, scripts/hold_check.py) now measures it at
every corner on the routed controller alone. At ss_cold, in one `signoff sim`
run outside CI, rising D changes up to 0.398 ns after the CLK pin were taken
into the slot and every change from 0.448 ns was held. No circuit was changed.
The datasheet's window now ends 0.45 ns after the edge, and the row
request_hold holds every corner to it.

The bench keeps the power bench's 50 ps reference step. Its first cut, one
delay over 200 ns at ss_cold, took 213 s of analysis at 50 ps and 122 to
128 s at 0.2, 0.5 and 1 ns maximum steps, but those moved the flops' output
edges by up to 196 ps, far over the 20 ps that a speed option may move.
With six delays, 0.35 to 0.6 ns in steps of 0.05 ns, the CI run of commit
12fdb26 took 679 to 728 s a corner, 58.4 CPU-minutes in all, and CI
235.8 CPU-minutes. Only 0.45 and 0.5 ns bracket the hold at ss_cold, and
0.35 ns is held at every other corner, so the bench now tries those three
delays, which gave the same figures at every corner in that run.
