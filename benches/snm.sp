sram16x16 snm bench: core asleep with its source line held, swept for the DC sleep level
* The post script (scripts/snm.py hold) takes V_SL from the two sweeps written here and runs
* the hold butterfly of one cell's two halves at that level in a deck of their own.

* The source line sits at ground and the rail under every other source is swept below it.
* With VSSV at some 0.7 V the forcing current came out of about 0.1 S of on pull-downs at
* that potential, and its rounding alone was some 25 fA, the array's whole current at -40 C.
Vrail rail 0 0

* supply
Vdd vdd_src rail {vdd}
Rvdd vdd_src VDD 0.2

* sleep: footer off, word lines low, bit lines precharged
Vfoot foot_src rail 0
Rfoot foot_src FOOT_EN 1k
Vwl wl_src rail 0
.include benches/sleep_rows.inc
Vpre pre_src rail 0
Rpre pre_src PRE_N 1k

* array, footer and clamp; its VSS pin through the leakage meter
Xcore BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ FOOT_EN VSSV VDD core_vss sram_core
Vmeter core_vss rail 0

* precharge
.include benches/precharge.inc

* Every cell starts in the checkerboard from a one-sided hold on its high node, which carries
* exactly nothing once the cell holds (benches/checkerboard_hold.inc). Nodesets did the same job
* but ngspice loaded them at every iteration of every sweep point, at 0.2 s an iteration.
.include benches/checkerboard_hold.inc

* source line held: the sleep level is where this source's current crosses zero
Vforce VSSV 0 0

* KLU refactors this matrix in milliseconds where Sparse took about a second a reorder.
.options klu

.control
set wr_singlescale
set wr_vecnames
* The array carries femtoamps at -40 C, so the default abstol of 1 pA would end each
* solve early on the source line's current.
option abstol=1e-18

* coarse sweep in 50 mV steps, upwards, to place the fine sweeps
* The level is VSSV above the rail, so the rail runs from minus the start. At ss_cold, -40 C
* the first solve failed at 150 and 300 mV and converged at 0, 350 and 600 mV, so the cold
* sweep starts at 350 mV and goes back down only when the level lies below that.
if $temp < 25
  let coarse_start = -0.35
  let coarse_stop = -0.85
else
  let coarse_start = -0.05
  let coarse_stop = -0.75
end
option gmin=1e-19
dc vrail $&coarse_start $&coarse_stop -0.05
let current = i(vforce)
if current[0] < 0
  dc vrail $&coarse_start -0.05 0.05
end
let level = v(vssv) - v(rail)
let current = i(vforce)
wrdata sweep_coarse.txt level i(vforce)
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
* In the 199 samples of a sign-off run the coarse crossing fell 0.5 mV below to 3.4 mV above
* the fine one, so these reach 20 mV each side.
* Each analysis makes a new current plot, so the range is kept in shell variables.
* Without a crossing they run about 0 V, and the post script refuses the sample.
let fine_start = 0.02 - centre
let fine_stop = -0.0201 - centre
set fine_start = "$&fine_start"
set fine_stop = "$&fine_stop"
option gmin=1e-20
dc vrail $fine_start $fine_stop -0.01
wrdata sweep_low.txt all
option gmin=1e-19
dc vrail $fine_start $fine_stop -0.01
wrdata sweep_high.txt all
rusage time
* batch mode would otherwise run the analyses a second time
quit
.endc
.end
