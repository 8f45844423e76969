* sram_cell: 6T bit cell, built from two open-loop halves
* Q is the storage node on the BL side, QB on the BLB side. The halves are a
* subcircuit of their own so that the snm and rnm benches sweep exactly these
* devices with the loop cut.

.subckt sram_half IN OUT BL WL VDD VSSV VSS
* pull-up: hvt keeps the PU leakage, which source biasing does not cut, small
XPU OUT IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down: 1.5x the access device for read stability (cell ratio 1.5)
XPD OUT IN VSSV VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* access: minimum width, write strength set against the weak PU
XPG BL WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sram_half

.subckt sram_cell BL BLB WL VDD VSSV VSS
XL QB Q BL WL VDD VSSV VSS sram_half
XR Q QB BLB WL VDD VSSV VSS sram_half
.ends sram_cell
