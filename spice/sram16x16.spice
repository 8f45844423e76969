* sram16x16: top level, controller with the core and 16 of each column block
.include build/ctrl/sram_ctrl.spice

.subckt sram16x16 CLK RST_N SLEEP CEN WEN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ RDY VDD VSS

* logic; PRE_N_FAR is taken where PRE_N ends, past the last precharge block
Xctrl VDD VSS CLK RST_N SLEEP CEN WEN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15
+ PRE_N_FAR
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ RDY WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N WE WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15
+ WDB0 WDB1 WDB2 WDB3 WDB4 WDB5 WDB6 WDB7 WDB8 WDB9 WDB10 WDB11 WDB12 WDB13 WDB14 WDB15
+ SAE FOOT_EN sram_ctrl

* array, footer and clamp
Xcore BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ FOOT_EN VSSV VDD VSS sram_core

* precharge
Xpre0 BL0 BLB0 PRE_N VDD sram_precharge
Xpre1 BL1 BLB1 PRE_N VDD sram_precharge
Xpre2 BL2 BLB2 PRE_N VDD sram_precharge
Xpre3 BL3 BLB3 PRE_N VDD sram_precharge
Xpre4 BL4 BLB4 PRE_N VDD sram_precharge
Xpre5 BL5 BLB5 PRE_N VDD sram_precharge
Xpre6 BL6 BLB6 PRE_N VDD sram_precharge
Xpre7 BL7 BLB7 PRE_N VDD sram_precharge
Xpre8 BL8 BLB8 PRE_N VDD sram_precharge
Xpre9 BL9 BLB9 PRE_N VDD sram_precharge
Xpre10 BL10 BLB10 PRE_N VDD sram_precharge
Xpre11 BL11 BLB11 PRE_N VDD sram_precharge
Xpre12 BL12 BLB12 PRE_N VDD sram_precharge
Xpre13 BL13 BLB13 PRE_N VDD sram_precharge
Xpre14 BL14 BLB14 PRE_N VDD sram_precharge
Xpre15 BL15 BLB15 PRE_N VDD sram_precharge
* wire estimate: about 40 um of met1 along the 16 columns
Rpre_far PRE_N PRE_N_FAR 40

* write drivers
Xwd0 BL0 BLB0 WE WD0 WDB0 VSS sram_wdrv
Xwd1 BL1 BLB1 WE WD1 WDB1 VSS sram_wdrv
Xwd2 BL2 BLB2 WE WD2 WDB2 VSS sram_wdrv
Xwd3 BL3 BLB3 WE WD3 WDB3 VSS sram_wdrv
Xwd4 BL4 BLB4 WE WD4 WDB4 VSS sram_wdrv
Xwd5 BL5 BLB5 WE WD5 WDB5 VSS sram_wdrv
Xwd6 BL6 BLB6 WE WD6 WDB6 VSS sram_wdrv
Xwd7 BL7 BLB7 WE WD7 WDB7 VSS sram_wdrv
Xwd8 BL8 BLB8 WE WD8 WDB8 VSS sram_wdrv
Xwd9 BL9 BLB9 WE WD9 WDB9 VSS sram_wdrv
Xwd10 BL10 BLB10 WE WD10 WDB10 VSS sram_wdrv
Xwd11 BL11 BLB11 WE WD11 WDB11 VSS sram_wdrv
Xwd12 BL12 BLB12 WE WD12 WDB12 VSS sram_wdrv
Xwd13 BL13 BLB13 WE WD13 WDB13 VSS sram_wdrv
Xwd14 BL14 BLB14 WE WD14 WDB14 VSS sram_wdrv
Xwd15 BL15 BLB15 WE WD15 WDB15 VSS sram_wdrv

* sense amplifiers
Xsa0 BL0 BLB0 SAE SO0 VDD VSS sram_sa
Xsa1 BL1 BLB1 SAE SO1 VDD VSS sram_sa
Xsa2 BL2 BLB2 SAE SO2 VDD VSS sram_sa
Xsa3 BL3 BLB3 SAE SO3 VDD VSS sram_sa
Xsa4 BL4 BLB4 SAE SO4 VDD VSS sram_sa
Xsa5 BL5 BLB5 SAE SO5 VDD VSS sram_sa
Xsa6 BL6 BLB6 SAE SO6 VDD VSS sram_sa
Xsa7 BL7 BLB7 SAE SO7 VDD VSS sram_sa
Xsa8 BL8 BLB8 SAE SO8 VDD VSS sram_sa
Xsa9 BL9 BLB9 SAE SO9 VDD VSS sram_sa
Xsa10 BL10 BLB10 SAE SO10 VDD VSS sram_sa
Xsa11 BL11 BLB11 SAE SO11 VDD VSS sram_sa
Xsa12 BL12 BLB12 SAE SO12 VDD VSS sram_sa
Xsa13 BL13 BLB13 SAE SO13 VDD VSS sram_sa
Xsa14 BL14 BLB14 SAE SO14 VDD VSS sram_sa
Xsa15 BL15 BLB15 SAE SO15 VDD VSS sram_sa
.ends sram16x16
