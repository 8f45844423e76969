sram16x16 macro power split: supply power of each block group, alternating write and read, and asleep with CLK stopped
.include build/power/sram16x16_split.spice
* the macro bench's stimulus with CLK held low while asleep
.include build/power/macro_stimulus_still.spice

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

* power of each group, and of the whole supply as the macro bench takes it
Bpower power_uw 0 v=-i(Vdd)*{vdd}*1e6
Bctrl ctrl_uw 0 v=i(Vctrl)*{vdd}*1e6
Barray array_uw 0 v=i(Varray)*{vdd}*1e6
Bpre pre_uw 0 v=i(Vpre)*{vdd}*1e6
Bsa sa_uw 0 v=i(Vsa)*{vdd}*1e6
.meas tran active_uw avg v(power_uw) from={t_power_start} to={t_power_stop}
.meas tran ctrl_uw avg v(ctrl_uw) from={t_power_start} to={t_power_stop}
.meas tran array_uw avg v(array_uw) from={t_power_start} to={t_power_stop}
.meas tran precharge_uw avg v(pre_uw) from={t_power_start} to={t_power_stop}
.meas tran sense_uw avg v(sa_uw) from={t_power_start} to={t_power_stop}
.meas tran still_uw avg v(power_uw) from={t_sleep_start} to={t_sleep_stop}
.meas tran still_ctrl_uw avg v(ctrl_uw) from={t_sleep_start} to={t_sleep_stop}
.meas tran still_array_uw avg v(array_uw) from={t_sleep_start} to={t_sleep_stop}
.meas tran still_precharge_uw avg v(pre_uw) from={t_sleep_start} to={t_sleep_stop}
.meas tran still_sense_uw avg v(sa_uw) from={t_sleep_start} to={t_sleep_stop}
.meas tran still_clk_max_v max v(clk) from={t_sleep_start} to={t_sleep_stop}

* the macro bench's solver options (make refine), stopped at the sleep window's end
.option klu bypass=0
.tran 0.05n {t_sleep_stop} 0 0.05n

.control
save v(power_uw) v(ctrl_uw) v(array_uw) v(pre_uw) v(sa_uw) v(clk)
run
rusage time
quit
.endc
.end
