yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/rtl/amprel_sequencer

# lpflow cells have supply pins of their own and probe cells serve test access
set dont_use {-dont_use *lpflow* -dont_use *probe*}

read_liberty -lib $liberty
read_verilog -sv rtl/amprel_sequencer.sv
hierarchy -check -top amprel_sequencer

synth -top amprel_sequencer -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
tee -o $output.stat stat -liberty $liberty

write_verilog -noattr -noexpr $output.v
select amprel_sequencer
write_json -selected $output.json
