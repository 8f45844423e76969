* sram_footer: gated-ground footer and sleep clamp under the source line VSSV

.subckt sram_footer VSSV FOOT_EN VSS
* footer
* 48 um, about 20 ohm on: a row's 16 read currents (near 1 mA at ff, 1.98 V)
* lift VSSV by roughly 20 mV against the 60 mV budget, leaving room for the
* write currents and the drawn source line's own resistance
XFOOT VSSV FOOT_EN VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=6.72 as=6.72 pd=50.24 ps=50.24

* clamp, two diode-connected devices in series
* Two in series hold V_SL near 0.42 V at tt, 1.8 V, 85 C, for a sleep ratio of
* 0.15 (leak bench). Minimum width keeps the clamp's own current small, so
* that the array's leakage sets V_SL.
XCLAMP VSSV VSSV MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLAMP2 MID MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sram_footer
