sram16x16 read bench: word 0 then word 1, every column resolving both data
.include benches/columns.inc
* cells held in the checkerboard through the operating point, as the latches below
.include benches/checkerboard_held.inc

* supply
Vdd vdd_src 0 {vdd}
Rvdd vdd_src VDD 0.2

* array, footer held on
Xcore BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ FOOT_EN VSSV VDD 0 sram_core
Vfoot foot_src 0 {vdd}
Rfoot foot_src foot_in 500
Xfoot foot_in 0 0 VDD VDD FOOT_EN sky130_fd_sc_hd__buf_4

* slot timing, 20 ns a read: P0 precharge, P1 word line, P2 and P3 sense
Vpre pre_src 0 pwl(0 0 5n 0 5.2n {vdd} 20n {vdd} 20.2n 0 25n 0 25.2n {vdd} 40n {vdd} 40.2n 0)
Vrow0 row0_src 0 pwl(0 0 5n 0 5.2n {vdd} 10n {vdd} 10.2n 0)
Vrow1 row1_src 0 pwl(0 0 25n 0 25.2n {vdd} 30n {vdd} 30.2n 0)
Vsae sae_src 0 pwl(0 0 10n 0 10.2n {vdd} 20n {vdd} 20.2n 0 30n 0 30.2n {vdd} 40n {vdd} 40.2n 0)
Rpre pre_src pre_in 500
Rrow0 row0_src row0_in 500
Rrow1 row1_src row1_in 500
Rsae sae_src sae_in 500

* drivers as in the controller
* The word lines are gated by PRE_N taken past the last precharge block, so no
* row opens on bit lines still clamped to VDD.
Xpre_driver pre_in 0 0 VDD VDD PRE_N sky130_fd_sc_hd__buf_8
Rpre_far PRE_N PRE_N_FAR 40
Xwl0_driver row0_in PRE_N_FAR 0 0 VDD VDD WL0 sky130_fd_sc_hd__and2_4
Xwl1_driver row1_in PRE_N_FAR 0 0 VDD VDD WL1 sky130_fd_sc_hd__and2_4
Xsae_driver sae_in 0 0 VDD VDD SAE sky130_fd_sc_hd__buf_8

* rows not read
.include benches/idle_rows2.inc

* SR latches held at the complement of word 0 through the operating point
* A nodeset is lost where the solve falls back to gmin stepping, and one
* mismatch sample at tt then started its latches on the data they read.
.include benches/so_word0_held.inc

* KLU cuts the factor time about eightfold. trtol 0.5 keeps the step short at
* every edge, so it may grow to 100 ps between them (doc/failures.rst).
.option klu trtol=0.5
.tran 10p 42n 0 100p

.control
save v(sae) v(pre_n) v(wl0) v(wl1) v(bl0) v(blb0) v(so0) v(so1) v(so2) v(so3) v(so4) v(so5) v(so6) v(so7)
+ v(so8) v(so9) v(so10) v(so11) v(so12) v(so13) v(so14) v(so15)
run
set wr_singlescale
set wr_vecnames
wrdata read.txt v(sae) v(pre_n) v(wl0) v(wl1) v(bl0) v(blb0) v(so0) v(so1) v(so2) v(so3) v(so4) v(so5) v(so6) v(so7)
+ v(so8) v(so9) v(so10) v(so11) v(so12) v(so13) v(so14) v(so15)
rusage time
* batch mode would run the netlist's analysis a second time
quit
.endc
.end
