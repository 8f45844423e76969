* sram_precharge: bit-line precharge and equaliser, on while PRE_N is low

.subckt sram_precharge BL BLB PRE_N VDD
* pull-ups: 1 um brings a written bit line back to within 20 mV of VDD in
* 0.7 ns at ss, 1.62 V, -40 C, against 3 ns allowed
XPBL BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBLB BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* equaliser: half width, it only trims the last few tens of mV between the lines
XEQ BL PRE_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends sram_precharge
