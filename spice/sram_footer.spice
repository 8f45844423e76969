* sram_footer: gated-ground footer and sleep clamp under the source line VSSV

.subckt sram_footer VSSV FOOT_EN VSS
* footer
* 60 um, drawn as five fingers of 12 um. At 48 um a row read at ff, 1.98 V,
* 85 C lifted VSSV by 48 mV in the extracted core (2.7 mA), and the drawn
* contacts, straps and VSS bus add about 12 mV that a capacitance-only
* extraction does not see. At 60 um the channel's share falls to about 40 mV.
* Junctions as drawn: each finger has two contacted 0.29 um ends.
XFOOT VSSV FOOT_EN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=122.9 ps=122.9

* clamp, two diode-connected devices in series
* Two in series hold V_SL near 0.42 V at tt, 1.8 V, 85 C, for a sleep ratio of
* 0.15 (leak bench). Minimum width keeps the clamp's own current small, so
* that the array's leakage sets V_SL.
XCLAMP VSSV VSSV MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLAMP2 MID MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sram_footer
