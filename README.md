# sram16x16

sram16x16 is a 256-bit static memory (16 words of 16 bits) at transistor level
on SKY130 (sky130A), for the frame-metadata buffer of an always-on image
sensor. Its 6T cells share one virtual ground, the source line VSSV. While the
macro is awake an nfet_01v8 footer ties VSSV to VSS. In sleep the footer is off
and a diode-connected clamp holds VSSV a few hundred millivolts up, which cuts
the array's leakage while every cell keeps its data. Accesses run at 50 MHz from
a 100 MHz clock, each through four half-cycle phases (precharge, word line,
sense enable, output latch). Supply is 1.62 to 1.98 V over -40 to 85 C.

```
 CLK RST_N SLEEP CEN WEN A[3:0] D[15:0]                    Q[15:0] RDY
   |                                                          ^
 +-v------------------------- sram_ctrl --------------------------+
 | phase ring, decoder, WL drivers, sleep FSM, D regs, Q latches  |
 +--WL[15:0]-----PRE_N------WE WD[15:0] WDB[15:0]---SAE---SO[15:0]-FOOT_EN
      |            |              |                  |      ^         |
 +----v------------|--------------|------------------|------|---------v-+
 | sram_core: 256 x sram_cell on BL/BLB[15:0], VSSV   |      |  footer   |
 |            sram_footer (footer + clamp) VSSV -> VSS|      |  + clamp  |
 +------------^---------------^--------------------^--+------+-----------+
   16 x sram_precharge   16 x sram_wdrv       16 x sram_sa
```

## Results

The datasheet for placing the macro is doc/datasheet.md, written by `make
datasheet` from the sign-off run recorded in doc/record.

The core (array, footer and clamp) is drawn, and every bench that holds it
simulates its extracted netlist. The column blocks are schematic, and the
controller is the flow's routed netlist. The macro bench runs the controller's sequencing flops, clock tree
and their gates in Icarus through ngspice's d_cosim, and keeps every cell that
drives the array, the columns or the Q pins, the word-line and precharge paths,
the address registers and the decoder as transistors (scripts/mixed_ctrl.py);
the power bench holds the whole controller as transistors. Every kit cell is
simulated from the kit's own layout, extracted with its capacitance, and the
routed controller carries each net's wiring capacitance from the flow's
extraction. The figures below come from one CI run (`.ci/run` on a clean clone
of commit d28f253 with HOME empty, on eight cores: 37 minutes of wall time and
204.8 CPU-minutes, over the 200 CPU-minutes that CI is allowed; see
`signoff/pending`), the run recorded in doc/record, except where a row names
another run. The corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C), ff_hot (1.98 V, 85 C), sf_cold and
fs_hot (1.62 V, -40 C and 85 C). A later sign-off run's own figures are in
build/signoff/*/report.json after `make test`.

| Row | Limit | Figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| macro_tt, macro, retention | 0 bits | no figure in CI: the macro bench, with the controller's sequencing logic in Icarus, passes its refinement only at the 50 ps reference, where it needs about 80 CPU-minutes a corner, and it stops at its 12-minute budget (doc/failures.rst). On the controller committed here, `make` (the same mixed bench at tt under the macro_typ entry, commit 7b79fda) had not finished in its 120-minute budget (doc/failures.rst). On the earlier controller, with the kit's plain cell netlists, `make` (commit 4729277) read 0 errors and 0 errors after sleep in 4,350 s of CPU, and `make macro-long` (all transistors, commit fd3b157, doc/macro_long.rst) 0 errors and 0 errors after sleep at all five corners, in 5,728 to 6,295 s of CPU a corner | every corner | extracted | open |
| active_power, sleep_power, power_errors (the last two our own) | 500 uW, 5 uW, 0 bits | 459.6 uW active, 2.767 uW asleep with CLK running at the pin, 0 errors (power bench, the whole controller as transistors, its kit cells from their layouts and its routed wiring). The same bench outside CI, one `signoff sim` run a corner (doc/datasheet.md), read 355.6 to 587.6 uW active at the other corners (ff_hot highest, above 500 uW, where the specification sets no limit) and 2.141 to 5.931 uW asleep, 0 errors at each | tt | extracted | met |
| read_time, SAE to valid SO | 2.5 ns | 0.2814 ns worst (tt 0.1834, ff_hot 0.1338, sf_cold 0.2202, fs_hot 0.2628), at the read bench's 100 ps step | ss_cold | extracted | met |
| sleep_ratio | 0.25 | 0.229 (V_SL 354 mV, sleep 0.456 nA, active 1.989 nA) | tt, 85 C | extracted | met |
| hold_snm, mean - 3 sigma | 50 mV | 294.85 mV worst (sf_cold, -40 C); 305.07 ss_cold, 331.32 tt, 336.31 fs_hot, 353.43 ff_hot at -40 C, all higher at 85 C; every one of the 200 samples printed, about 5 CPU-seconds a sample | sf_cold, -40 C | extracted core, butterfly of the two halves | met |
| wake_time | 20 ns | 0.9204 ns worst (tt 0.5425, ff_hot 0.4389, sf_cold 0.8046, fs_hot 0.4815), starting from V_SL at the load line's crossing | ss_cold | extracted | met |
| wake_read | 0 bits | 0 at all five corners | | extracted | met |
| model_leak | 20 % | 1.389 % worst (tt 0.0094, ss_cold 0.23, ff_hot 0.49, sf_cold 0.0078) | fs_hot | model against extracted | met |
| ctrl_bench, ctrl_reset | 0, 0 | 0 failures and 0 unknown outputs, on the RTL and the routed netlist, around the model fitted at tt, with a reset asserted in every phase of a read and of a write | | logic | met |
| flow_route, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0 violations; setup 0.3608 ns (cold), hold 0.1140 ns (fast); word lines and WE timed against both ends of P1 | ss_100C_1v60, ss_n40C_1v60, ff_n40C_1v95 | routed | met |
| request_hold (our own), hold of CEN, WEN, A and D after the CLK pin | 0.45 ns | 0.448 ns at ss_cold, where rising D changing 0.398 ns after the CLK pin was still taken; every change tried held at the other corners, from 0.338 to 0.416 ns, the earliest tried (hold bench, the routed controller alone) | ss_cold | routed, kit cells from their layouts | met |
| read_mc, read_mc_errors (our own) | 2.5 ns, 0 bits | 0.1892 ns worst of 20 mismatch samples, 0 errors in each | tt | extracted | met |
| vssv_read (sram_core), VSSV rise in a read of one row | 60 mV | 38.5 mV (tt 25.2, ss_cold 16.5) | ff_hot | extracted | met |
| sleep_ratio_hot (stretch, our own) | 0.25 | 0.716 (ss_cold 0.579, ff_hot 0.071, sf_cold 0.080) | fs_hot, 85 C | extracted | missed |
| leak_per_bit (stretch) | 400 pA | 2.64 pA | ff_hot | extracted | met |
| leak_temp, vsl_temp (stretch, our own) | 400 pA; 200 to 700 mV | 13 of 15 runs printed: at most 3.07 pA a bit; V_SL 134.5 to 679.7 mV, below 200 mV at ss_cold and fs_hot, 85 C; no figure at ss_cold and fs_hot, -40 C, where the free solves fail the two-gmin check (doc/failures.rst) | every corner, -40, 27, 85 C | extracted | no figure; V_SL missed |
| read_snm (stretch), mean - 3 sigma | 100 mV | 162.4 mV | sf_cold | schematic | met |

The drawn core is 4,612 um2 (sram_core.area_um2) and passes DRC in the kit's
KLayout deck and Magic's full rules and LVS (`signoff run
signoff/sram_core.toml`, SIGNOFF PASS). read_mc and read_mc_errors, rows of
our own, hold the read bench's 20 mismatch samples at tt to the read time.
Sample 7 once started its latches and cells on the data that they read,
because its operating point fell back to gmin stepping, which drops nodesets.
The read bench now holds them by `.ic` (doc/failures.rst). The read bench has since moved
to KLU, a truncation tolerance of 0.5 and a 100 ps maximum step, which brought
a run from 265 s to about 42 s of CPU and moved sense_ns by 0.2 to 3.2 ps from
the same bench at a 20 ps step at every corner (doc/failures.rst, "Read bench
over its CPU budget"); in the recorded CI run, with every bench running at
once on eight cores, a read run took about 38 s.

The macro bench's solver options were chosen by a refinement comparison on its
own mixed netlist (doc/failures.rst, "Macro bench with the controller's logic
in Icarus"): only bypass off, the default trtol and a 50 ps step keep every
edge within 20 ps, and at that step the whole bench does not finish in its
budget. Against the whole controller as transistors over the first 600 ns at
ss_cold, sf_cold and fs_hot it reads the same Q words, with the same edge
sequences, its logic-driven edges 0.1 to 0.45 ns early. The open rows and their
reasons are listed in `signoff/pending`, and the failures met on the way in
`doc/failures.rst`.

## Blocks

| Block | Devices | Sizing |
|---|---|---|
| sram_cell | 6T, pull-ups pfet_01v8_hvt, pull-downs and access nfet_01v8 | PU 0.42/0.35 um (long, because source biasing does not cut its leakage), PD 0.64/0.15 um, PG 0.42/0.15 um (cell ratio 1.5) |
| sram_footer | footer and a two-device diode clamp, nfet_01v8 | footer 60/0.15 um (five 12 um fingers in the layout), clamp 2 x 0.42/0.15 um in series |
| sram_precharge | two pull-ups and an equaliser, pfet_01v8 | 1/0.15 um and 0.5/0.15 um |
| sram_wdrv | two NMOS stacks, enable on the bit-line side | 1/0.15 um each |
| sram_sa | StrongARM latch and NAND SR latch | tail 2/0.15 um, inputs 1/0.3 um, cross pairs 1/0.15 um, SR latch 0.84/0.15 um |
| sram_ctrl | sky130_fd_sc_hd cells: 33 flops and 16 output latches, 246 cells. The sleep gate (dlclkp_1) clocks eight flops every period, and two dlclkp_1 under it give the slot-boundary flops one edge a slot and the 16 write-data flops one edge a write, through trees of clkbuf_2 | rtl/sram_ctrl.sv through the stock OpenROAD flow (doc/flow.rst); the routed netlist is what the power bench simulates, and the macro bench simulates it split by scripts/mixed_ctrl.py (its drivers, output latches, word-line and precharge paths, address registers and decoder as transistors, the rest in Icarus) |

The core (the array with its footer and clamp) is drawn in Magic by
layout/sram_core.tcl from the kit's device generators, 4.83 by 3.37 um a cell
with shared diffusions; doc/floorplan.rst describes it and doc/sram_core.png
shows it. Every bench that holds the core simulates its extracted netlist
(capacitance only), and the schematic carries no estimated wire load. The
column blocks stay schematic. The controller's kit cells come from their
layouts in the kit, and its wiring from the flow's extraction of the routed
block, which is not drawn into the macro. Note that the controller's
subcircuit lists VDD and VSS first (see doc/failures.rst).

The bit lines swing almost rail to rail in the 5 ns word-line phase (a 1.66 V
split before SAE at ss_cold on the schematic read bench, from the review of the
first landing), far above the sense amplifier's offset. A shorter word-line
pulse would save read energy; it would not be needed for the sense margin.

## Using it

| Command | What it does |
|---|---|
| `make` | synthesises the controller, splits it for the mixed bench, writes the generated files again, draws the core and runs the macro bench at tt under a bench entry of its own (macro_typ) with a 120-minute budget, printing its figures; on the controller committed here it has not finished in that budget (doc/failures.rst) |
| `make layout` | draws the core into build/layout/sram_core.gds (never committed) |
| `make test` | CI: builds everything from source, runs the unit tests, runs `signoff run` whole on every configuration in signoff/ and prints `signoff/pending` |
| `make refine` | runs the macro bench's first 600 ns at sf_cold and fs_hot with its own solver options and with tight ones (bypass off, default trtol, 50 ps step) on its own mixed netlist, compares every edge of RDY, WL0, WE, SAE and Q (scripts/compare_edges.py), and prints how far the 50 ps reference lies from a 25 ps run at sf_cold |
| `make compare` | runs the same 600 ns on the mixed bench and with the whole controller as transistors at ss_cold, sf_cold and fs_hot, and prints every edge's offset, the Q words and the time from the last row select settling to its word line's rise in both |
| `make reference` | runs the macro's first 600 ns all at transistor level with tight options at ss_cold, sf_cold and fs_hot (benches/macro_reference.sp), and gives each access's row-select settling before its word line rises (scripts/row_select_timing.py, doc/flow.rst) |
| `make mixed` | splits the routed controller into transistor cells and Icarus logic (scripts/mixed_ctrl.py) and compiles the logic for d_cosim |
| `make macro-long` | runs the macro bench with the whole controller as transistors (bench macro_full) at every corner outside CI, from a copy of the configuration with a 240-minute time-out, in build/macro_long (doc/macro_long.rst) |
| `make power` | runs the power bench at tt: the whole macro with the routed controller as transistors, five write-read pairs and 50 ns asleep, printing active and sleep power with one supply meter for each of the controller, array, precharge and sense amplifiers, and its read errors |
| `make crossings` | runs each block's shortest bench at ss, 1.62 V, -40 C and at ff, 1.62 V, 85 C (doc/crossings.rst) |
| `make ctrl` | takes the controller through the stock OpenROAD flow in build/ctrl/flow and converts its routed netlist to build/ctrl/sram_ctrl.spice |
| `make flow` | runs the flow bench on its own in build/flow and prints its route count and slacks |
| `make datasheet` | writes doc/datasheet.md from doc/datasheet.in.md and the recorded sign-off run in doc/record |
| `make record RUN_NAME=...` | records the last whole sign-off run (build/signoff) into doc/record, draws the datasheet's plots into doc/plots and writes the datasheet |

The project needs `signoff`, the sign-off command installed on the design
machine. It is the project's sign-off, and only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
stands in `signoff/pending` with its reason. The other tools are ngspice,
Yosys (with its built-in SystemVerilog reader), Icarus Verilog, Magic,
Netgen and KLayout, the sky130A PDK under `PDK_ROOT`, and Python 3 with
pytest. `.ci/run` installs pytest
with make and patch (for the planted faults), and checks that the rest is on the
machine.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | 100 MHz, 50 % duty |
| RST_N | in | asynchronous reset, released on a CLK rising edge |
| CEN, WEN | in | access and write enable, active low, sampled at a slot's first rising edge |
| A[3:0], D[15:0] | in | address and write data, sampled with CEN |
| Q[15:0] | out | read data, valid at the slot boundary after the read and held until the next read |
| SLEEP | in | asynchronous sleep request |
| RDY | out | high while accesses are accepted |
| VDD, VSS | supply | 1.62 to 1.98 V |

An access slot is two CLK periods. RDY rises only just after a slot boundary,
after reset and after wake-up, so a user can find the slots from it: the next
slot starts at the second CLK rising edge after RDY rises, and slots follow
every second rising edge from there. For example, with RST_N released a little
before the rising edge at 25 ns, RDY rises just after 55 ns and the first slot
that takes a request starts at 75 ns. A request while RDY is low is ignored and
Q holds.

When SLEEP is seen high at a slot boundary, RDY falls after that boundary, the
request sampled there is still served, and the footer turns off one slot later.
Releasing SLEEP turns the footer back on at once, without the clock. RDY
returns two slots after the controller has seen SLEEP low. While asleep the
controller's clock is stopped by the kit's clock-gating cell
(sky130_fd_sc_hd__dlclkp), which releasing SLEEP opens again at once, so a
sleeping macro draws little more than that cell's CLK input.

## Tree

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block; sram_core.spice is typed out by scripts/gen_core.py, sram_ctrl.spice, the routed controller, by scripts/netlist.py, and sram_ctrl_mixed.spice and sram16x16_mixed.spice, the macro bench's split of it, by scripts/mixed_ctrl.py |
| layout/ | the Magic script that draws the core |
| rtl/ | the controller in SystemVerilog, and sram_ctrl_logic.v, the part of the routed controller that the macro bench runs in Icarus (typed out by scripts/mixed_ctrl.py) |
| flow/ | the controller's OpenROAD flow settings and constraints |
| benches/ | ngspice decks, one a bench; macro_stimulus.spice is typed out by scripts/macro_pattern.py, checkerboard.inc by scripts/gen_core.py and the other *.inc files by scripts/gen_benches.py |
| scripts/ | synthesis, netlist writer, generators and measurements |
| signoff/ | the sign-off configurations (sram16x16.toml for the macro, sram_core.toml for the drawn core), the locked limits and the pending list |
| tests/ | unit tests, their inputs (cases/) and planted faults (faults/) |
| doc/ | datasheet (with its template, record and plots), design review, design failures, the core's floorplan and picture, the crossings, the flow and the controller bench |
