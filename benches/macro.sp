sram16x16 macro bench: write, read, alternate, sleep 2 us, wake, read back
.include spice/sram16x16.spice
.include benches/macro_stimulus.spice

* supply with a little source resistance
Vdd vdd_src 0 {vdd}
Rvdd vdd_src VDD 0.2

Xdut CLK RST_N SLEEP CEN WEN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ RDY VDD 0 sram16x16

* output loads
.include benches/q_loads.inc

* power over the alternating write and read window
Bpower power_uw 0 v=-i(Vdd)*{vdd}*1e6
.meas tran active_uw avg v(power_uw) from={t_power_start} to={t_power_stop}

* KLU cuts the factor time of this 4,400-device netlist about eightfold. Bypass
* and a looser truncation error (trtol 20 for 7) cut the first 600 ns by about a
* third, with Q and RDY within 5 mV of the default settings.
.option klu bypass=1 trtol=20
.tran 0.5n {t_stop} 0 1n

.control
save v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(power_uw)
+ v(xdut.vssv) v(xdut.foot_en)
run
set wr_singlescale
set wr_vecnames
wrdata macro.txt v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
rusage totcputime
* batch mode would run the netlist's analysis a second time
quit
.endc
.end
