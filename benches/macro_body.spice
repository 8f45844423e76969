* sram16x16 macro bench body: stimulus, supply, the macro and its loads; each deck includes its top level first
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
