* sram_cell: 6T bit cell made of two open-loop halves
* The halves are a subcircuit of their own so that the butterfly benches sweep
* exactly these devices with the loop cut. Q is on the BL side, QB on the BLB side.

* Junction areas are those of the drawn cell (layout/sram_core.tcl), as its
* extraction gives them, so the one-cell runs leak as the array does. In sleep
* these junctions set the floor of the sleep current.

.subckt sram_half IN OUT BL WL VDD VSSV VSS
* pull-up: hvt and 0.35 um long, because source biasing does not cut its leakage.
* At 0.15 um a fs, 85 C device leaks about 1 nA and the array's PU current
* lifted VSSV to 1.19 V in sleep, losing every cell (leak bench, fs_hot).
XPU OUT IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down: 1.5x the access width for a cell ratio of 1.5 in read
XPD OUT IN VSSV VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0968 as=0.0928 pd=0.97 ps=0.93
* access: minimum width, strong enough to overpower the hvt pull-up in write
XPG BL WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0968 pd=1.42 ps=0.97
.ends sram_half

.subckt sram_cell BL BLB WL VDD VSSV VSS
XL QB Q BL WL VDD VSSV VSS sram_half
XR Q QB BLB WL VDD VSSV VSS sram_half
.ends sram_cell
