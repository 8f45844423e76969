module sram_ctrl (CLK, RST_N, SLEEP, FOOT_EN);
 sky130_fd_sc_hd__dlclkp_4 clock_gate (.CLK(CLK), .GATE(footer_gate), .GCLK(gated_clock));
 sky130_fd_sc_hd__dfrtp_1 \reset_n$_DFF_PN0_  (.CLK(gated_clock), .D(reset_meta), .RESET_B(RST_N), .Q(reset_n));
 sky130_fd_sc_hd__nand2_1 _085_ (.A(ring_f), .B(access), .Y(_044_));
 sky130_fd_sc_hd__and2_4 \word_line[0].driver  (.A(row_gate), .B(_010_), .X(WL[0]));
 sky130_fd_sc_hd__nand2_1 footer_nand (.A(asleep), .B(SLEEP), .Y(footer_gate));
 sky130_fd_sc_hd__buf_4 footer_driver (.A(footer_gate), .X(FOOT_EN));
endmodule
