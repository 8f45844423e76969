# The flow's routed netlist of sram_ctrl as Yosys JSON and Verilog (yosys -c)
yosys -import

set liberty $::env(LIBERTY)
set out_dir $::env(OUT_DIR)

# port order of the RTL, which the macro's instance line follows
read_liberty -lib $liberty
read_verilog -sv rtl/sram_ctrl.sv
hierarchy -check -top sram_ctrl
yosys proc
write_json $out_dir/sram_ctrl_rtl_ports.json
design -reset

read_liberty -lib $liberty
read_verilog $::env(FLOW_NETLIST)
hierarchy -check -top sram_ctrl
check -assert
stat -liberty $liberty
write_verilog -noattr $out_dir/sram_ctrl.v
write_json $out_dir/sram_ctrl.json
