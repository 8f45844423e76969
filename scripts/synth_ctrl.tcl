# Synthesis of sram_ctrl onto sky130_fd_sc_hd (yosys -c)
yosys -import

set liberty $::env(LIBERTY)
set out_dir $::env(OUT_DIR)
set dont_use {-dont_use *probe* -dont_use *lpflow* -dont_use *conb*}

# kit cells instantiated by hand stay as they are
read_liberty -lib $liberty
read_verilog -sv rtl/sram_ctrl.sv
hierarchy -check -top sram_ctrl

synth -top sram_ctrl -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# a buffer wherever an output port would otherwise share its net with
# another port
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr $out_dir/sram_ctrl.v
write_json $out_dir/sram_ctrl.json
