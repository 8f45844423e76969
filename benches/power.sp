sram16x16 power bench: alternating write and read pairs, then asleep with CLK running
.include spice/sram16x16_split.spice
.include benches/power_stimulus.spice

* supply with a little source resistance, then a meter a group
Vdd vdd_src 0 {vdd}
Rvdd vdd_src VDD 0.2
Vctrl VDD VDD_CTRL 0
Varray VDD VDD_ARRAY 0
Vpre VDD VDD_PRE 0
Vsa VDD VDD_SA 0

Xdut CLK RST_N SLEEP CEN WEN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ RDY VDD_ARRAY VDD_CTRL VDD_PRE VDD_SA 0 sram16x16_split

* output loads
.include benches/q_loads.inc

* power of the whole supply and of each group
Bpower power_uw 0 v=-i(Vdd)*{vdd}*1e6
Bctrl ctrl_uw 0 v=i(Vctrl)*{vdd}*1e6
Barray array_uw 0 v=i(Varray)*{vdd}*1e6
Bpre precharge_uw 0 v=i(Vpre)*{vdd}*1e6
Bsa sense_uw 0 v=i(Vsa)*{vdd}*1e6

* The whole controller is transistors here, so the macro bench's refinement does not
* carry over. The bench keeps the 50 ps reference options until a refinement on this
* netlist shows that a longer step moves nothing.
.option klu bypass=0
.tran 0.05n {t_stop} 0 0.05n

.control
save v(power_uw) v(ctrl_uw) v(array_uw) v(precharge_uw) v(sense_uw) v(rdy)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.foot_en) v(xdut.xctrl.gated_clock)
run
set wr_singlescale
set wr_vecnames
wrdata power.txt v(power_uw) v(ctrl_uw) v(array_uw) v(precharge_uw) v(sense_uw) v(rdy)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.foot_en) v(xdut.xctrl.gated_clock)
rusage all
* batch mode would run the netlist's analysis a second time
quit
.endc
.end
