* sram16x16 macro bench body for the mixed controller: as benches/macro_body.spice, with CLK digital
.include benches/macro_stimulus.spice

* The logic takes CLK as a digital node, so that no bridge reads its edges a
* step late. This clock crosses where the stimulus's CLK crosses VDD/2, rising
* at 5.1 ns and every 10 ns after (a unit test holds the two together).
Aclock 0 CLK_LOGIC logic_clock
.model logic_clock d_osc cntl_array=[-1 1] freq_array=[100e6 100e6] duty_cycle=0.5
+ init_phase=356.4 rise_delay=1e-12 fall_delay=1e-12

* supply with a little source resistance
Vdd vdd_src 0 {vdd}
Rvdd vdd_src VDD 0.2

Xdut CLK_LOGIC RST_N SLEEP CEN WEN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ RDY VDD 0 sram16x16

* output loads
.include benches/q_loads.inc
