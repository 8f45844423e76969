sram16x16 macro bench with the whole controller as transistors: write, read, alternate, sleep 2 us, wake, read back
.include spice/sram16x16.spice
.include benches/macro_body.spice

* power over the alternating write and read window, and asleep with CLK running
Bpower power_uw 0 v=-i(Vdd)*{vdd}*1e6
.meas tran active_uw avg v(power_uw) from={t_power_start} to={t_power_stop}
.meas tran sleep_uw avg v(power_uw) from={t_sleep_start} to={t_sleep_stop}

* KLU cuts the factor time of this 4,400-device netlist about eightfold. Device
* bypass and a trtol above 7 moved kit flops with no clock edge at sf_cold, and
* a 1 ns step raised RDY 17 ns early there. Over the first 600 ns at sf_cold and
* fs_hot a 0.1 ns step still moved edges of RDY, WL0, WE, SAE and Q by up to
* 63 ps from a 50 ps step, so the bench runs at 50 ps (make refine).
.option klu bypass=0
.tran 0.05n {t_stop} 0 0.05n

.control
save v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(power_uw)
+ v(xdut.vssv) v(xdut.foot_en) v(clk) v(xdut.xctrl.gated_clock)
run
set wr_singlescale
set wr_vecnames
wrdata macro.txt v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata clock.txt v(clk) v(xdut.xctrl.gated_clock) v(xdut.foot_en)
rusage time
* batch mode would run the netlist's analysis a second time
quit
.endc
.end
