* sram_cell: 6T bit cell made of two open-loop halves
* The halves are a subcircuit of their own so that the butterfly benches sweep
* exactly these devices with the loop cut. Q is on the BL side, QB on the BLB side.

* Junction areas are estimates for the intended layout: each shared diffusion
* gives a device a 0.14 um strip (ad = 0.14 * w, pd = w + 0.28), and only the PU
* drain is an isolated 0.29 um end. In sleep these junctions set the floor of the
* sleep current, so they are not rounded up.

.subckt sram_half IN OUT BL WL VDD VSSV VSS
* pull-up: hvt and 0.35 um long, because source biasing does not cut its leakage.
* At 0.15 um a fs, 85 C device leaks about 1 nA and the array's PU current
* lifted VSSV to 1.19 V in sleep, losing every cell (leak bench, fs_hot).
XPU OUT IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.0588 pd=1.42 ps=0.70
* pull-down: 1.5x the access width for a cell ratio of 1.5 in read
XPD OUT IN VSSV VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0896 as=0.0896 pd=0.92 ps=0.92
* access: minimum width, strong enough to overpower the hvt pull-up in write
XPG BL WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
.ends sram_half

.subckt sram_cell BL BLB WL VDD VSSV VSS
XL QB Q BL WL VDD VSSV VSS sram_half
XR Q QB BLB WL VDD VSSV VSS sram_half
.ends sram_cell
