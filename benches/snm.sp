sram16x16 snm bench: core asleep at DC for V_SL, then one cell's hold butterfly at that level
* sram_half for the butterfly; the schematic core brings the same file, the extracted one not
.include spice/sram_cell.spice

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

.include benches/checkerboard.inc

* hold butterfly: the two halves of one cell with the loop cut
* Their source line is a copy of V_SL on its own source, set from the two solves, because
* the butterfly's crowbar current would pull the real source line off its sleep level.
Vsl sl_src 0 0
Rsl sl_src SL 10
Vhwl hwl_src 0 0
Rhwl hwl_src HWL 1k
Vhbl hbl_src 0 {vdd}
Rhbl hbl_src HBL 1k
Rhblb hbl_src HBLB 1k
Vin in_src 0 PWL(0 0 100u {vdd})
Rin in_src IN 1k
XA IN OUT_A HBL HWL VDD SL 0 sram_half
XB IN OUT_B HBLB HWL VDD SL 0 sram_half

* The input is swept by a slow ramp in transient, not by .dc. Here a .dc step ran as many
* iterations as a full operating point, each slowed to about 0.2 s by the row clearing of the
* 512 nodesets, so 500 steps would take about an hour. The ramp takes 100 us against output
* time constants well under 1 ns, and the step limit gives 500 points (3.6 mV at 1.8 V). At
* tt it gave the same margin as a 2 mV .dc sweep of the two halves alone, within 0.1 mV.
.tran 200n 100u 0 200n

.control
set wr_singlescale
set wr_vecnames

* sleep level at two values of gmin
* At -40 C the array leaks well under 1 pA, and gmin of 1e-17 on every
* junction moves that by more than 5 %, so the two solves are 1e-20 and 1e-19.
option gmin=1e-20
op
wrdata dc_low.txt all
let level_low = v(vssv)
set sleep_level = $&level_low
option gmin=1e-19
op
wrdata dc_high.txt all
let level_high = v(vssv)

* butterfly at the higher of the two levels, the worse for hold
if level_high > $sleep_level
  set sleep_level = $&level_high
end
alter Vsl dc = $sleep_level
save in out_a out_b sl
run
wrdata butterfly.txt v(in) v(out_a) v(out_b) v(sl)
* batch mode would run the netlist's analysis a second time
quit
.endc
.end
