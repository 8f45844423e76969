sram16x16 array leakage at DC, footer on and off, bit lines precharged
* Every cell starts in the checkerboard from a one-sided hold on its high node, which carries
* exactly nothing once the cell holds (benches/checkerboard_hold.inc). Nodesets did the same job
* but ngspice loaded them at every iteration of every solve.
.include benches/checkerboard_hold.inc

* supply; the core's ground pin goes through a meter so that its current is the array's leakage
Vdd vdd 0 {vdd}
Vmeter vss_core 0 0

Xcore bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ foot_en vssv vdd vss_core sram_core

* footer enable, switched between the two solves
Vfoot foot_drive 0 {vdd}
Rfoot foot_drive foot_en 1k

* word lines held low as in sleep
Vwl wl_src 0 0
.include benches/sleep_rows.inc

* precharge on, holding the bit lines
Vpre pre_drive 0 0
Rpre pre_drive pre_n 1k
.include benches/precharge.inc

* KLU refactors this matrix in milliseconds where Sparse took about a second a reorder.
.options klu

.control
set wr_singlescale
set wr_vecnames

* footer on
option gmin=1e-18
op
wrdata on_low.txt all
option gmin=1e-17
op
wrdata on_high.txt all

* footer off
alter vfoot dc=0
option gmin=1e-18
op
wrdata off_low.txt all
option gmin=1e-17
op
wrdata off_high.txt all
.endc
.end
