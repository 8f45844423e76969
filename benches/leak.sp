sram16x16 array leakage at DC, footer on and off, bit lines precharged
.include benches/checkerboard.inc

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
Rwl0 wl0 0 1k
Rwl1 wl1 0 1k
Rwl2 wl2 0 1k
Rwl3 wl3 0 1k
Rwl4 wl4 0 1k
Rwl5 wl5 0 1k
Rwl6 wl6 0 1k
Rwl7 wl7 0 1k
Rwl8 wl8 0 1k
Rwl9 wl9 0 1k
Rwl10 wl10 0 1k
Rwl11 wl11 0 1k
Rwl12 wl12 0 1k
Rwl13 wl13 0 1k
Rwl14 wl14 0 1k
Rwl15 wl15 0 1k

* precharge on, holding the bit lines
Vpre pre_drive 0 0
Rpre pre_drive pre_n 1k
Xpre0 bl0 blb0 pre_n vdd sram_precharge
Xpre1 bl1 blb1 pre_n vdd sram_precharge
Xpre2 bl2 blb2 pre_n vdd sram_precharge
Xpre3 bl3 blb3 pre_n vdd sram_precharge
Xpre4 bl4 blb4 pre_n vdd sram_precharge
Xpre5 bl5 blb5 pre_n vdd sram_precharge
Xpre6 bl6 blb6 pre_n vdd sram_precharge
Xpre7 bl7 blb7 pre_n vdd sram_precharge
Xpre8 bl8 blb8 pre_n vdd sram_precharge
Xpre9 bl9 blb9 pre_n vdd sram_precharge
Xpre10 bl10 blb10 pre_n vdd sram_precharge
Xpre11 bl11 blb11 pre_n vdd sram_precharge
Xpre12 bl12 blb12 pre_n vdd sram_precharge
Xpre13 bl13 blb13 pre_n vdd sram_precharge
Xpre14 bl14 blb14 pre_n vdd sram_precharge
Xpre15 bl15 blb15 pre_n vdd sram_precharge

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
