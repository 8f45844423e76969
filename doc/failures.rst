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
