# sram16x16 datasheet

sram16x16 is a 256-bit static memory, 16 words of 16 bits, for SKY130
(sky130A) at 1.62 to 1.98 V and -40 to 85 C. It takes one access, a read or a
write, every 20 ns from a 100 MHz clock. A sleep input turns off the footer
under the array's source line, and a diode clamp then holds the line a few
hundred millivolts up, so the array leaks about a quarter as much at typical
and 85 C (0.23 of its leakage with the footer on; up to 0.72 at the fs_hot
corner, see "Sleep and wake") and keeps its data. The macro is placed as one block with a single supply pair,
VDD and VSS.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | 100 MHz clock, 50 % duty |
| RST_N | in | reset, active low, asynchronous assertion, released on a CLK rising edge |
| CEN | in | access enable, active low, sampled at a slot boundary (setup and hold under "Access slots") |
| WEN | in | write enable, active low, sampled with CEN |
| A[3:0] | in | word address, sampled with CEN |
| D[15:0] | in | write data, sampled with CEN |
| Q[15:0] | out | read data, held until the next read |
| SLEEP | in | sleep request, asynchronous, synchronised inside |
| RDY | out | high while accesses are accepted |
| VDD, VSS | supply | 1.62 to 1.98 V |

The CLK pin drives one kit clock-gating cell (sky130_fd_sc_hd__dlclkp_1), so
its load is that cell's CLK pin: 4.15 fF in the kit's typical Liberty
(tt_025C_1v80), 3.84 fF at ss_100C_1v60, 3.62 fF at ss_n40C_1v60 and 4.25 fF
at ff_n40C_1v95. The controller's routed wiring to that pin adds 5.1 fF in the
flow's own extraction, about 9.2 fF in all at typical.

## Access slots

An access slot is two CLK periods. Each slot runs four half-cycle phases: P0
precharges the bit lines, P1 raises the word line (and the write drivers in a
write), and P2 and P3 sense and latch the read data. CEN, WEN, A and D are
sampled at the CLK rising edge that starts a slot, the slot boundary. In the
diagram a read is sampled at the second boundary, and its word is on Q at the
third; a write follows.

```
CLK      _/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__
boundary  ^           ^           ^           ^
phase     |P0|P1|P2|P3|P0|P1|P2|P3|P0|P1|P2|P3|P0|P1|
CEN      ‾‾‾‾‾‾‾‾\_____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____/‾‾‾‾‾‾‾‾‾‾
A, WEN   ========X= rd=X=================X= wr=X==========
Q        ========================X= word read ============
```

RDY rises only just after a slot boundary, after reset and after wake-up, so
the slots can be found from it. The edge at which RDY rose starts no access,
the next slot starts at the second CLK rising edge after it, and slots follow
every second rising edge from there. For example, with RST_N released a little
before the rising edge at 25 ns, RDY rises just after 55 ns and the first slot
that takes a request starts at 75 ns. Q is valid at the boundary after the
read's slot. A request while RDY is low is ignored, and Q holds.

CEN, WEN, A and D must be stable from 7.5 ns before to 0.45 ns after the CLK
rising edge that samples them. A request may change from 0.45 ns after a CLK
rising edge, and must have settled 2.0 ns after the clock reaches the
controller's request flops one period before the boundary, as in the diagram
above.

The setup side is the window that the controller's flow times at its three
Liberty corners, with its 5 % derate:

| Liberty corner | Clock at the request flops after CLK (ns) | Setup before the boundary (ns) | Hold after it, timed (ns) |
|---|---|---|---|
| ss_100C_1v60 | 1.54 | 6.46 | 0.30 |
| ss_n40C_1v60 | 1.66 | 6.34 | 0.30 |
| ff_n40C_1v95 | 0.55 | 7.45 | 0.30 |

The latencies are the flow's own, at its reference flop (ready) with the late
derate, read from the final database of `make ctrl` at commit 1d04838 in an OpenROAD
session with the flow's constraints and extraction.

The hold binds on transistors at ss_cold, not in the flow. The hold bench
simulates the routed controller alone, as the power bench holds it, with kit
cells driving its pins, and changes the requests 0.35, 0.45 and 0.5 ns after
a slot boundary. Each change is measured between the CLK pin and the request
pin, in both directions for every pin, with CEN and WEN each turning a write
into an idle slot or a read and back. Its figures in the recorded run (row
request_hold):

| Corner | Hold on transistors (ns) | Changes taken into the slot |
|---|---|---|
| tt | at most 0.357 | none |
| ss_cold | 0.448 | rising D up to 0.398 ns, rising A up to 0.295 ns |
| ff_hot | at most 0.361 | none |
| sf_cold | at most 0.416 | none |
| fs_hot | at most 0.338 | none |

Where no change was taken, the figure is the earliest change tried, an upper
bound. The same bench in steps of 0.05 ns gave the same figures from 0.35 to
0.6 ns (the CI run of commit 12fdb26), and from 0.1 ns (`signoff sim` outside
CI) it found every change held from 0.09 to 0.17 ns at tt, ff_hot, sf_cold
and fs_hot.

The data flops' clock passes the sleep gate, the data gate and two clkbuf_2.
At ss_cold it reaches them 1.43 ns after the CLK pin, while the two
dlygate4sd3_1 in a D path take 0.97 ns together for a rising edge (one
`signoff sim` run of a one-delay cut of the bench outside CI). The kit's Liberty gives one
dlygate4sd3_1 about 0.95 ns at ss_n40C_1v60, so the flow's timer finds every
hold met there.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 85 | C |
| CLK frequency | | 100 | 100 | MHz |
| Load on each Q pin | | 10 | | fF |

The characteristics below hold at the five corners of the sign-off: tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C), ff_hot (1.98 V, 85 C), sf_cold (1.62 V,
-40 C) and fs_hot (1.62 V, 85 C). The kit names a skew corner NMOS first, so
sf is a slow NMOS with a fast PMOS.

## Characteristics

@record

The array, footer and clamp are simulated as the extracted layout (parasitic
capacitance only), the column blocks as schematics with their junction areas,
and the controller as its routed netlist, each kit cell extracted from the
kit's layout and each net loaded with its wiring from the flow's extraction. Min, Typ and Max are taken over the corners and
conditions listed beside each row. A row that the run could not judge at
every corner and condition it names stands open in the project's pending list,
with its reason; its Where column then says which runs printed a figure, and
Min, Typ and Max are taken over those runs alone (left empty for a row of
mismatch samples, whose statistic needs every sample).

@characteristics

## Sleep and wake

When SLEEP is seen high at a slot boundary, RDY falls after that boundary. The
request sampled at that boundary is still served, and the footer turns off one
slot later. While asleep, the controller's clock is stopped by its clock gate,
so the macro draws the leakage of the array, the sense amplifiers and the
logic, and the switching inside the clock gate on CLK. Releasing SLEEP turns the footer on at once, without the
clock, and the source line is back within 50 mV of ground in well under a
nanosecond at every corner that was measured (wake time above). RDY returns two
slots after the controller has seen SLEEP low.

The array's leakage, with the footer on and off, and the source line's sleep
level V_SL, from the leak bench (DC, bit lines precharged, gmin 1e-18 and a
second solve a decade higher):

@leakage

The leakage is the array's alone. The whole macro's supply power comes from
the power bench (benches/power.sp): the extracted core, the column blocks as
schematics, and the controller as its routed netlist, with every kit cell
extracted from the kit's own layout and every routed net loaded with its
wiring capacitance from the flow's extraction, at the 50 ps reference step.
Each input pin is driven from an ideal source through 500 ohm (CLK through
50 ohm) with 0.2 ns edges, and each Q pin carries 10 fF. The array starts in the checkerboard, one warm-up
pair writes the inverse of word 0 and reads it back, four more pairs do the
same to words 1 to 4 (both data words), and then SLEEP is raised. CLK runs at
100 MHz at the pin throughout. Active power is averaged over the four
measured pairs (160 ns) and sleep power over five CLK periods from 12.5 ns
after the clock gate has closed. Each block group has its own supply pin. At
tt, from the recorded sign-off run:

| Block group (supply pin) | Active (uW) | Share | Asleep, CLK running (uW) |
|---|---|---|---|
| Controller | 358.0 | 78 % | 2.647 |
| Precharge (the bit lines) | 70.7 | 15 % | -0.012 |
| Sense amplifiers | 23.6 | 5 % | 0.129 |
| Array, footer and clamp | 7.3 | 2 % | 0.003 |
| Whole macro | 459.6 | | 2.767 |

The same run read all 80 bits of its five reads right. Asleep with CLK
running, nearly all of the power is the controller's: its sleep clock gate
still switches on every CLK edge, and its cells leak. A system that stops CLK
while the macro sleeps saves most of it; no run has measured the macro with
CLK stopped on this controller. The sense amplifiers sit on VSS, outside the
footer, and the array's share differs from the DC leakage above because VSSV
has only begun to rise towards V_SL in this window.

The same bench at the other corners, one `signoff sim` run a corner outside
CI at commit ca7d3ec (the power bench's netlist is unchanged since), CLK
running at the pin; the tt row repeats the recorded run. sf_cold needed 2,450 CPU-s, over the bench's 40-minute
time-out, so it ran from a copy of the configuration with a 120-minute one
(scripts/bench_minutes.py):

| Corner | Active (uW) | Controller | Precharge | Sense amplifiers | Array | Asleep, CLK running (uW) |
|---|---|---|---|---|---|---|
| tt | 459.6 | 358.0 | 70.7 | 23.6 | 7.3 | 2.767 |
| ss_cold | 361.9 | 281.5 | 57.6 | 18.5 | 4.3 | 3.670 |
| ff_hot | 587.6 | 459.6 | 81.3 | 32.9 | 13.9 | 5.931 |
| sf_cold | 355.6 | 279.0 | 54.6 | 17.6 | 4.3 | 2.141 |
| fs_hot | 382.8 | 295.1 | 61.4 | 21.1 | 5.2 | 3.108 |

Every run read all its reads right. At ff_hot the sense amplifiers draw
2.47 uW of the 5.93 uW asleep, and the controller 3.47 uW; at the cold corners
the controller draws nearly all of it.

## Active power

Active power at 50 MHz, alternating writes and reads of the checkerboard's
inverse, is given above from the power bench. The controller's share holds
its flops and clock network, the decoder and the word-line drivers, the
request hold buffers, the write-data lines into the write drivers and the Q
outputs with their 10 fF loads. The bit lines' charge, pulled out by the
cells in a read and by the write drivers in a write, is drawn back through
the precharge. The design's budget was 150 uW for the controller's flops and
clock, 30 uW for the decoder and word lines, 100 uW for the bit lines and
precharge, 30 uW for the sense amplifiers and latches, 20 uW for the write
drivers and 20 uW for the Q outputs, 350 uW in all. The controller's
358.0 uW holds the items of 220 uW of that budget (flops and clock, decoder
and word lines, the write drivers' data lines and the Q outputs), so it is
over its share; the precharge and the sense amplifiers are within theirs. The limit of 500 uW at tt holds,
with 40.4 uW to spare. ff_hot at 1.98 V draws 587.6 uW, which the
specification does not limit.

## Curves

| Plot | File |
|---|---|
| Hold butterfly of a mismatched cell at the DC sleep level, worst sample | plots/hold_butterfly.png |
| Array leakage against temperature, footer on and off, every corner | plots/leakage.png |
| A read: SAE and the sense outputs | plots/read.png |
| A wake-up: SLEEP, FOOT_EN, VSSV and the first read | plots/wake.png |
| The drawn core | sram_core.png |
