sram16x16 request hold bench: the routed controller alone, requests changing just after a boundary
.include spice/sram_ctrl.spice
.include benches/hold_stimulus.spice

Vdd VDD 0 {vdd}
Vdrv VDD_DRV 0 {vdd}

Xdut VDD 0 CLK RST_N SLEEP CEN WEN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 PRE_N_FAR
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ RDY WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WE
+ WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15
+ WDB0 WDB1 WDB2 WDB3 WDB4 WDB5 WDB6 WDB7 WDB8 WDB9 WDB10 WDB11 WDB12 WDB13 WDB14 WDB15
+ SAE FOOT_EN sram_ctrl

* far end of PRE_N past the precharge row, as the flow estimates it
Rpre_far PRE_N PRE_N_FAR 40
Cpre_far PRE_N_FAR 0 10f

* the power bench's 50 ps reference options
.option klu bypass=0
.tran 0.05n {t_stop} 0 0.05n

.control
save v(clk) v(cen) v(wen) v(a0) v(a1) v(a2) v(a3)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(rdy)
+ v(xdut.access) v(xdut.write) v(xdut.address_0_) v(xdut.address_1_) v(xdut.address_2_) v(xdut.address_3_)
+ v(xdut.data_0_) v(xdut.data_1_) v(xdut.data_2_) v(xdut.data_3_) v(xdut.data_4_) v(xdut.data_5_)
+ v(xdut.data_6_) v(xdut.data_7_) v(xdut.data_8_) v(xdut.data_9_) v(xdut.data_10_) v(xdut.data_11_)
+ v(xdut.data_12_) v(xdut.data_13_) v(xdut.data_14_) v(xdut.data_15_)
run
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(clk) v(cen) v(wen) v(a0) v(a1) v(a2) v(a3)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(rdy)
+ v(xdut.access) v(xdut.write) v(xdut.address_0_) v(xdut.address_1_) v(xdut.address_2_) v(xdut.address_3_)
+ v(xdut.data_0_) v(xdut.data_1_) v(xdut.data_2_) v(xdut.data_3_) v(xdut.data_4_) v(xdut.data_5_)
+ v(xdut.data_6_) v(xdut.data_7_) v(xdut.data_8_) v(xdut.data_9_) v(xdut.data_10_) v(xdut.data_11_)
+ v(xdut.data_12_) v(xdut.data_13_) v(xdut.data_14_) v(xdut.data_15_)
rusage all
* batch mode would run the netlist's analysis a second time
quit
.endc
.end
