# ratio_select synthesis on sky130_fd_sc_hd

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib
set netlist [lindex $argv 0]
set report [lindex $argv 1]

# Read the kit's cells as black boxes, then the RTL
read_liberty -lib $liberty
read_slang --top ratio_select rtl/ratio_select.sv rtl/clock_gate.sv

# Map onto the library at the slow 1.28 V corner
synth -top ratio_select -flatten
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean -purge
check -assert
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# Report and write the netlist
tee -q -o $report stat -liberty $liberty
write_verilog -noattr -noexpr $netlist
