* sram_wdrv: write driver, one NMOS stack per bit line

.subckt sram_wdrv BL BLB WE WD WDB VSS
* The enable device sits on the bit-line side, so an idle driver adds only one
* off junction to the line and its stack leaks through two off devices when
* the data device is off too.

* BL low writes 0
* 1 um each: the cell flips 0.4 ns after WL at fs, 1.62 V, 85 C, so the access
* device, not the driver, sets the write time
XENL BL WE MIDL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDL MIDL WDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BLB low writes 1
XENR BLB WE MIDR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR MIDR WD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sram_wdrv
