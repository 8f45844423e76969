sram16x16 snm bench: core asleep with its source line forced, swept for the DC sleep level
* The post script (scripts/snm.py hold) takes V_SL from the two sweeps written here and runs
* the hold butterfly of one cell's two halves at that level in a deck of their own.

* supply
Vdd vdd_src 0 {vdd}
Rvdd vdd_src VDD 0.2

* sleep: footer off, word lines low, bit lines precharged
Vfoot foot_src 0 0
Rfoot foot_src FOOT_EN 1k
Vwl wl_src 0 0
.include benches/sleep_rows.inc
Vpre pre_src 0 0
Rpre pre_src PRE_N 1k

* array, footer and clamp; its VSS pin through the leakage meter
Xcore BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ FOOT_EN VSSV VDD core_vss sram_core
Vmeter core_vss 0 0

* precharge
.include benches/precharge.inc

* The high node of each cell alone is set: 512 nodesets cost half as much again for the
* same solution, because ngspice clears a matrix row for each at every iteration.
.include benches/checkerboard_high.inc

* source line forced: the sleep level is where this source's current crosses zero
Vforce VSSV 0 0

.control
set wr_singlescale
set wr_vecnames
* The array carries femtoamps at -40 C, so the default abstol of 1 pA would end each
* solve early on the source line's current.
option abstol=1e-18

* coarse sweep over the temperature's range of V_SL, to place the fine sweeps
if $temp < 25
  let coarse_start = 0.85
  let coarse_stop = 0.50
else
  let coarse_start = 0.55
  let coarse_stop = 0.05
end
option gmin=1e-19
dc vforce $&coarse_start $&coarse_stop -0.05
wrdata sweep_coarse.txt i(vforce)
let current = i(vforce)
let level = v(vssv)
let points = length(current)
let index = 0
let found = -1
let centre = 0
while index < points - 1
  let before = current[index]
  let after = current[index + 1]
  if before * after <= 0
    if found < 0
      let found = index
      let centre = level[index] + (level[index + 1] - level[index]) * before / (before - after)
    end
  end
  let index = index + 1
end

* fine sweeps at the two values of gmin, every cell written at every point
* The coarse sweep's 50 mV steps put its crossing up to 15 mV off, so these reach 25 mV
* each side. Each analysis makes a new current plot, so the range is kept in shell
* variables. Without a crossing they run about 0 V, and the post script refuses the sample.
let fine_start = centre - 0.025
let fine_stop = centre + 0.0251
set fine_start = "$&fine_start"
set fine_stop = "$&fine_stop"
* Each fine sweep starts from a reset circuit. After another sweep in the same run the
* solver settled up to 60 fA away from a fresh solve at the same level (ss_cold, -40 C).
reset
option abstol=1e-18
option gmin=1e-20
dc vforce $fine_start $fine_stop 0.01
wrdata sweep_low.txt all
reset
option abstol=1e-18
option gmin=1e-19
dc vforce $fine_start $fine_stop 0.01
wrdata sweep_high.txt all
rusage totcputime
* batch mode would otherwise run the analyses a second time
quit
.endc
.end
