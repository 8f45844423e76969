* sram_footer: gated-ground footer and sleep clamp under the source line VSSV

.subckt sram_footer VSSV FOOT_EN VSS
* footer: 16 um keeps VSSV within 60 mV while one row (16 read currents) sinks
* through it at ff, 1.98 V
XFOOT VSSV FOOT_EN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* clamp: one diode-connected device sets V_SL where its current meets the
* array's leakage
XCLAMP VSSV VSSV VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sram_footer
