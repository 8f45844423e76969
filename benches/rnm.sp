sram16x16 rnm bench: one cell's read butterfly, word line and bit lines high, footer on
.include spice/sram_cell.spice

* supply
Vdd vdd_src 0 {vdd}
Rvdd vdd_src VDD 0.2

* read: source line at ground through the footer's on resistance, word line and bit lines at VDD
Vsl sl_src 0 0
Rsl sl_src SL 10
Vwl wl_src 0 {vdd}
Rwl wl_src WL 1k
Vbl bl_src 0 {vdd}
Rbl bl_src BL 10
Rblb bl_src BLB 10

* the two halves of one cell with the loop cut
Vin in_src 0 0
Rin in_src IN 1k
XA IN OUT_A BL WL VDD SL 0 sram_half
XB IN OUT_B BLB WL VDD SL 0 sram_half

.dc Vin 0 {vdd} 2m

.control
set wr_singlescale
set wr_vecnames
save in out_a out_b
run
wrdata butterfly.txt v(in) v(out_a) v(out_b)
* batch mode would run the netlist's analysis a second time
quit
.endc
.end
