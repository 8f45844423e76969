sram_core read of one row: the source line's rise with the footer on
* The drawn core alone. Every bit line is held near VDD through 2 kohm, which stands in
* for the precharged lines' current, and word line 0 opens row 0 on the checkerboard.
.include benches/checkerboard.inc

* supply
Vdd vdd_src 0 {vdd}
Rvdd vdd_src VDD 0.2

Xcore BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ FOOT_EN VSSV VDD core_vss sram_core
* the row current, read at the core's ground
Vvss core_vss 0 0

* footer on through its kit buffer
Vfoot foot_src 0 {vdd}
Rfoot foot_src foot_in 500
Xfoot foot_in 0 0 VDD VDD FOOT_EN sky130_fd_sc_hd__buf_4

* word line 0 rises at 1 ns through a kit driver
Vrow row_src 0 pwl(0 0 1n 0 1.2n {vdd})
Rrow row_src row_in 500
Xwl0_driver row_in 0 0 VDD VDD WL0 sky130_fd_sc_hd__buf_4
.include benches/idle_rows1.inc

* bit lines
Rbl0 VDD BL0 2k
Rblb0 VDD BLB0 2k
Rbl1 VDD BL1 2k
Rblb1 VDD BLB1 2k
Rbl2 VDD BL2 2k
Rblb2 VDD BLB2 2k
Rbl3 VDD BL3 2k
Rblb3 VDD BLB3 2k
Rbl4 VDD BL4 2k
Rblb4 VDD BLB4 2k
Rbl5 VDD BL5 2k
Rblb5 VDD BLB5 2k
Rbl6 VDD BL6 2k
Rblb6 VDD BLB6 2k
Rbl7 VDD BL7 2k
Rblb7 VDD BLB7 2k
Rbl8 VDD BL8 2k
Rblb8 VDD BLB8 2k
Rbl9 VDD BL9 2k
Rblb9 VDD BLB9 2k
Rbl10 VDD BL10 2k
Rblb10 VDD BLB10 2k
Rbl11 VDD BL11 2k
Rblb11 VDD BLB11 2k
Rbl12 VDD BL12 2k
Rblb12 VDD BLB12 2k
Rbl13 VDD BL13 2k
Rblb13 VDD BLB13 2k
Rbl14 VDD BL14 2k
Rblb14 VDD BLB14 2k
Rbl15 VDD BL15 2k
Rblb15 VDD BLB15 2k

.tran 10p 6n

* the steady read, after the word line's edge has settled
.meas tran vssv_peak MAX v(vssv) from=1n to=6n
.meas tran vssv_read AVG v(vssv) from=4n to=6n
.meas tran vssv_rise_mv param='vssv_peak * 1000'
.meas tran vssv_read_mv param='vssv_read * 1000'
.meas tran row_current AVG i(vvss) from=4n to=6n
.meas tran row_ua param='row_current * 1e6'

.control
save v(vssv) v(wl0) i(vvss)
run
* batch mode would run the netlist's analysis a second time
quit
.endc
.end
