sram16x16 wake bench: from the DC sleep state, SLEEP released, then one read of word 0
.include benches/columns.inc
.include benches/checkerboard.inc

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

* SR latches at the complement of word 0
.include benches/so_word0.inc

.control
set wr_singlescale
set wr_vecnames

* sleep state at DC, solved twice for the gmin check
* At -40 C the array leaks well under 1 pA, and gmin of 1e-17 on every
* junction moves that by more than 5 %, so the two solves are 1e-20 and 1e-19.
option gmin=1e-20
op
wrdata dc_low.txt all
option gmin=1e-19
op
wrdata dc_high.txt all

* wake-up and read from the same state
option gmin=1e-20
save v(sleep) v(foot_en) v(vssv) v(pre_n) v(wl0) v(sae)
+ v(so0) v(so1) v(so2) v(so3) v(so4) v(so5) v(so6) v(so7)
+ v(so8) v(so9) v(so10) v(so11) v(so12) v(so13) v(so14) v(so15)
tran 10p 87n 0 100p
wrdata wake.txt v(sleep) v(foot_en) v(vssv) v(pre_n) v(wl0) v(sae)
+ v(so0) v(so1) v(so2) v(so3) v(so4) v(so5) v(so6) v(so7)
+ v(so8) v(so9) v(so10) v(so11) v(so12) v(so13) v(so14) v(so15)
.endc
.end
