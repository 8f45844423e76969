sram16x16 macro bench refinement: the first 600 ns with the macro bench's solver options
.include build/mixed/sram16x16_mixed.spice
.include benches/macro_body_mixed.spice

* the macro bench's options; a unit test holds the two decks equal
.option klu bypass=0
.tran 0.05n 600n 0 0.05n

.control
* ngspice lower-cases the logic's file name, so it is copied here under a name in lower case
shell cp $ROOT/build/mixed/sram_ctrl_logic.vvp sram_ctrl_logic.vvp
set xtrtol=7
save v(rdy) v(xdut.we) v(xdut.sae) v(xdut.pre_n) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3)
+ v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11)
+ v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
+ v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.xctrl.row_select_0_)
+ v(xdut.xctrl.row_select_1_) v(xdut.xctrl.row_select_2_) v(xdut.xctrl.row_select_3_)
+ v(xdut.xctrl.row_select_4_) v(xdut.xctrl.row_select_5_) v(xdut.xctrl.row_select_6_)
+ v(xdut.xctrl.row_select_7_) v(xdut.xctrl.row_select_8_) v(xdut.xctrl.row_select_9_)
+ v(xdut.xctrl.row_select_10_) v(xdut.xctrl.row_select_11_) v(xdut.xctrl.row_select_12_)
+ v(xdut.xctrl.row_select_13_) v(xdut.xctrl.row_select_14_) v(xdut.xctrl.row_select_15_)
run
set wr_singlescale
set wr_vecnames
wrdata refine.txt v(rdy) v(xdut.we) v(xdut.sae) v(xdut.pre_n) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2)
+ v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10)
+ v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(q0) v(q1) v(q2) v(q3) v(q4)
+ v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.xctrl.row_select_0_) v(xdut.xctrl.row_select_1_) v(xdut.xctrl.row_select_2_)
+ v(xdut.xctrl.row_select_3_) v(xdut.xctrl.row_select_4_) v(xdut.xctrl.row_select_5_)
+ v(xdut.xctrl.row_select_6_) v(xdut.xctrl.row_select_7_) v(xdut.xctrl.row_select_8_)
+ v(xdut.xctrl.row_select_9_) v(xdut.xctrl.row_select_10_) v(xdut.xctrl.row_select_11_)
+ v(xdut.xctrl.row_select_12_) v(xdut.xctrl.row_select_13_) v(xdut.xctrl.row_select_14_)
+ v(xdut.xctrl.row_select_15_)
rusage time
quit
.endc
.end
