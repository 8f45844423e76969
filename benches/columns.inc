* Column blocks of the read and wake benches, one set a column, with the Q latch as SO's load

* column 0
Xpre0 BL0 BLB0 PRE_N VDD sram_precharge
Xwdrv0 BL0 BLB0 WE WDATA WDATA 0 sram_wdrv
Xsa0 BL0 BLB0 SAE SO0 VDD 0 sram_sa
Xlatch0 SO0 QGATE QRESET_B 0 0 VDD VDD Q0 sky130_fd_sc_hd__dlrtp_1
Cq0 Q0 0 10f

* column 1
Xpre1 BL1 BLB1 PRE_N VDD sram_precharge
Xwdrv1 BL1 BLB1 WE WDATA WDATA 0 sram_wdrv
Xsa1 BL1 BLB1 SAE SO1 VDD 0 sram_sa
Xlatch1 SO1 QGATE QRESET_B 0 0 VDD VDD Q1 sky130_fd_sc_hd__dlrtp_1
Cq1 Q1 0 10f

* column 2
Xpre2 BL2 BLB2 PRE_N VDD sram_precharge
Xwdrv2 BL2 BLB2 WE WDATA WDATA 0 sram_wdrv
Xsa2 BL2 BLB2 SAE SO2 VDD 0 sram_sa
Xlatch2 SO2 QGATE QRESET_B 0 0 VDD VDD Q2 sky130_fd_sc_hd__dlrtp_1
Cq2 Q2 0 10f

* column 3
Xpre3 BL3 BLB3 PRE_N VDD sram_precharge
Xwdrv3 BL3 BLB3 WE WDATA WDATA 0 sram_wdrv
Xsa3 BL3 BLB3 SAE SO3 VDD 0 sram_sa
Xlatch3 SO3 QGATE QRESET_B 0 0 VDD VDD Q3 sky130_fd_sc_hd__dlrtp_1
Cq3 Q3 0 10f

* column 4
Xpre4 BL4 BLB4 PRE_N VDD sram_precharge
Xwdrv4 BL4 BLB4 WE WDATA WDATA 0 sram_wdrv
Xsa4 BL4 BLB4 SAE SO4 VDD 0 sram_sa
Xlatch4 SO4 QGATE QRESET_B 0 0 VDD VDD Q4 sky130_fd_sc_hd__dlrtp_1
Cq4 Q4 0 10f

* column 5
Xpre5 BL5 BLB5 PRE_N VDD sram_precharge
Xwdrv5 BL5 BLB5 WE WDATA WDATA 0 sram_wdrv
Xsa5 BL5 BLB5 SAE SO5 VDD 0 sram_sa
Xlatch5 SO5 QGATE QRESET_B 0 0 VDD VDD Q5 sky130_fd_sc_hd__dlrtp_1
Cq5 Q5 0 10f

* column 6
Xpre6 BL6 BLB6 PRE_N VDD sram_precharge
Xwdrv6 BL6 BLB6 WE WDATA WDATA 0 sram_wdrv
Xsa6 BL6 BLB6 SAE SO6 VDD 0 sram_sa
Xlatch6 SO6 QGATE QRESET_B 0 0 VDD VDD Q6 sky130_fd_sc_hd__dlrtp_1
Cq6 Q6 0 10f

* column 7
Xpre7 BL7 BLB7 PRE_N VDD sram_precharge
Xwdrv7 BL7 BLB7 WE WDATA WDATA 0 sram_wdrv
Xsa7 BL7 BLB7 SAE SO7 VDD 0 sram_sa
Xlatch7 SO7 QGATE QRESET_B 0 0 VDD VDD Q7 sky130_fd_sc_hd__dlrtp_1
Cq7 Q7 0 10f

* column 8
Xpre8 BL8 BLB8 PRE_N VDD sram_precharge
Xwdrv8 BL8 BLB8 WE WDATA WDATA 0 sram_wdrv
Xsa8 BL8 BLB8 SAE SO8 VDD 0 sram_sa
Xlatch8 SO8 QGATE QRESET_B 0 0 VDD VDD Q8 sky130_fd_sc_hd__dlrtp_1
Cq8 Q8 0 10f

* column 9
Xpre9 BL9 BLB9 PRE_N VDD sram_precharge
Xwdrv9 BL9 BLB9 WE WDATA WDATA 0 sram_wdrv
Xsa9 BL9 BLB9 SAE SO9 VDD 0 sram_sa
Xlatch9 SO9 QGATE QRESET_B 0 0 VDD VDD Q9 sky130_fd_sc_hd__dlrtp_1
Cq9 Q9 0 10f

* column 10
Xpre10 BL10 BLB10 PRE_N VDD sram_precharge
Xwdrv10 BL10 BLB10 WE WDATA WDATA 0 sram_wdrv
Xsa10 BL10 BLB10 SAE SO10 VDD 0 sram_sa
Xlatch10 SO10 QGATE QRESET_B 0 0 VDD VDD Q10 sky130_fd_sc_hd__dlrtp_1
Cq10 Q10 0 10f

* column 11
Xpre11 BL11 BLB11 PRE_N VDD sram_precharge
Xwdrv11 BL11 BLB11 WE WDATA WDATA 0 sram_wdrv
Xsa11 BL11 BLB11 SAE SO11 VDD 0 sram_sa
Xlatch11 SO11 QGATE QRESET_B 0 0 VDD VDD Q11 sky130_fd_sc_hd__dlrtp_1
Cq11 Q11 0 10f

* column 12
Xpre12 BL12 BLB12 PRE_N VDD sram_precharge
Xwdrv12 BL12 BLB12 WE WDATA WDATA 0 sram_wdrv
Xsa12 BL12 BLB12 SAE SO12 VDD 0 sram_sa
Xlatch12 SO12 QGATE QRESET_B 0 0 VDD VDD Q12 sky130_fd_sc_hd__dlrtp_1
Cq12 Q12 0 10f

* column 13
Xpre13 BL13 BLB13 PRE_N VDD sram_precharge
Xwdrv13 BL13 BLB13 WE WDATA WDATA 0 sram_wdrv
Xsa13 BL13 BLB13 SAE SO13 VDD 0 sram_sa
Xlatch13 SO13 QGATE QRESET_B 0 0 VDD VDD Q13 sky130_fd_sc_hd__dlrtp_1
Cq13 Q13 0 10f

* column 14
Xpre14 BL14 BLB14 PRE_N VDD sram_precharge
Xwdrv14 BL14 BLB14 WE WDATA WDATA 0 sram_wdrv
Xsa14 BL14 BLB14 SAE SO14 VDD 0 sram_sa
Xlatch14 SO14 QGATE QRESET_B 0 0 VDD VDD Q14 sky130_fd_sc_hd__dlrtp_1
Cq14 Q14 0 10f

* column 15
Xpre15 BL15 BLB15 PRE_N VDD sram_precharge
Xwdrv15 BL15 BLB15 WE WDATA WDATA 0 sram_wdrv
Xsa15 BL15 BLB15 SAE SO15 VDD 0 sram_sa
Xlatch15 SO15 QGATE QRESET_B 0 0 VDD VDD Q15 sky130_fd_sc_hd__dlrtp_1
Cq15 Q15 0 10f

* write path idle and Q latches closed, as between read slots
Rwe WE 0 500
Rwdata WDATA 0 500
Rqgate QGATE 0 500
Rqreset QRESET_B VDD 500
