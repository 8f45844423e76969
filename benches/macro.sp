sram16x16 macro bench: write, read, alternate, sleep 2 us, wake, read back, the controller's flops in Icarus
.include build/mixed/sram16x16_mixed.spice
.include benches/macro_body_mixed.spice

* Only the 50 ps reference passes the refinement on this netlist (make refine:
* a 0.1 ns step with trtol 1 moved Q edges by 39 ps). The bridges cut trtol to
* 1, and xtrtol restores the default.
.option klu bypass=0
.tran 0.05n {t_stop} 0 0.05n

.control
* ngspice lower-cases the logic's file name, so it is copied here under a name in lower case
shell cp $ROOT/build/mixed/sram_ctrl_logic.vvp sram_ctrl_logic.vvp
set xtrtol=7
save v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.vssv) v(xdut.foot_en) v(clk)
run
set wr_singlescale
set wr_vecnames
wrdata macro.txt v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata clock.txt v(clk) v(xdut.foot_en) v(xdut.vssv)
rusage time
* batch mode would run the netlist's analysis a second time
quit
.endc
.end
