* sram_footer: gated-ground footer and sleep clamp under the source line VSSV

.subckt sram_footer VSSV FOOT_EN VSS
* footer: 16 um keeps VSSV within 60 mV while one row (16 read currents) sinks
* through it at ff, 1.98 V
XFOOT VSSV FOOT_EN VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=6.72 as=6.72 pd=50.24 ps=50.24
* clamp: one diode-connected device sets V_SL where its current meets the
* array's leakage
XCLAMP VSSV VSSV MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLAMP2 MID MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sram_footer
