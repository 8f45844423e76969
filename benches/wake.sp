sram16x16 wake bench: from the DC sleep level by load line, SLEEP released, then one read of word 0
.include benches/columns.inc

* supply
Vdd vdd_src 0 {vdd}
Rvdd vdd_src VDD 0.2

* array, with a meter in its ground for the leakage
Xcore BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ FOOT_EN VSSV VDD core_vss sram_core
Vmeter core_vss 0 0

* footer enable as in the controller: ASLEEP set, SLEEP falls at 5 ns
Vasleep asleep_src 0 {vdd}
Vsleep sleep_src 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
Rasleep asleep_src ASLEEP 500
Rsleep sleep_src SLEEP 500
Xfoot_gate ASLEEP SLEEP 0 0 VDD VDD footer_gate sky130_fd_sc_hd__nand2_1
Xfoot_driver footer_gate 0 0 VDD VDD FOOT_EN sky130_fd_sc_hd__buf_4

* first slot accepted after wake-up, 60 ns after SLEEP falls: 65 to 85 ns
Vpre pre_src 0 pwl(0 0 70n 0 70.2n {vdd} 85n {vdd} 85.2n 0)
Vrow0 row0_src 0 pwl(0 0 70n 0 70.2n {vdd} 75n {vdd} 75.2n 0)
Vsae sae_src 0 pwl(0 0 75n 0 75.2n {vdd} 85n {vdd} 85.2n 0)
Rpre pre_src pre_in 500
Rrow0 row0_src row0_in 500
Rsae sae_src sae_in 500

* drivers as in the controller, word line gated by PRE_N from its far end
Xpre_driver pre_in 0 0 VDD VDD PRE_N sky130_fd_sc_hd__buf_8
Rpre_far PRE_N PRE_N_FAR 40
Xwl0_driver row0_in PRE_N_FAR 0 0 VDD VDD WL0 sky130_fd_sc_hd__and2_4
Xsae_driver sae_in 0 0 VDD VDD SAE sky130_fd_sc_hd__buf_8

* rows not read
.include benches/idle_rows1.inc

* source line forced for the DC sweeps. For the transient the resistor is raised to
* 1e15 ohm and the source set to the crossing, so VSSV starts there and then moves freely.
.param sleep_level=0 force_ohms=1
Vforce force_src 0 {sleep_level}
Rforce force_src VSSV {force_ohms}

* The DC sweeps set the high node of each cell. The transient holds every cell, the
* source line and the SR latches by .ic through its operating point, which a fallback
* solve cannot drop; the latches sit at the complement of word 0, so each column must resolve.
.include benches/checkerboard_high.inc
.include benches/checkerboard_asleep.inc
.ic v(VSSV)={sleep_level}
.include benches/so_word0_held.inc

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
set low_plot = "$curplot"
reset
option abstol=1e-18
option gmin=1e-19
dc vforce $fine_start $fine_stop 0.01
wrdata sweep_high.txt all
set high_plot = "$curplot"

* the higher crossing of the two, on asinh of the current in femtoamps as
* scripts/load_line.py takes it
set start_level = 0
foreach sweep $low_plot $high_plot
  setplot $sweep
  let current = i(vforce) * 1e15
  let level = v(vssv)
  let index = 0
  while index < length(current) - 1
    let before = (2 * (current[index] ge 0) - 1) * ln(abs(current[index]) + sqrt(current[index] * current[index] + 1))
    let after = (2 * (current[index + 1] ge 0) - 1) * ln(abs(current[index + 1]) + sqrt(current[index + 1] * current[index + 1] + 1))
    if before * after <= 0
      let crossing = level[index] + (level[index + 1] - level[index]) * before / (before - after)
      if crossing > $start_level
        set start_level = "$&crossing"
      end
    end
    let index = index + 1
  end
end
echo "transient from $start_level V"

* wake-up and read from that level
alterparam sleep_level = $start_level
alterparam force_ohms = 1e15
reset
* the wake-up moves microamps, so the transient keeps the default current tolerance
option abstol=1e-12
option gmin=1e-20
save v(sleep) v(foot_en) v(vssv) v(pre_n) v(wl0) v(sae)
+ v(so0) v(so1) v(so2) v(so3) v(so4) v(so5) v(so6) v(so7)
+ v(so8) v(so9) v(so10) v(so11) v(so12) v(so13) v(so14) v(so15)
tran 10p 87n 0 100p
wrdata wake.txt v(sleep) v(foot_en) v(vssv) v(pre_n) v(wl0) v(sae)
+ v(so0) v(so1) v(so2) v(so3) v(so4) v(so5) v(so6) v(so7)
+ v(so8) v(so9) v(so10) v(so11) v(so12) v(so13) v(so14) v(so15)
rusage totcputime
quit
.endc
.end
