# Synthesis of pump5v_ctrl onto sky130_fd_sc_hd (tt Liberty). Run from the repository root:
#   mkdir -p build/ctrl && TMPDIR=/tmp yosys -q -c rtl/synth.tcl
# Writes build/ctrl/pump5v_ctrl.v (not committed); rtl/ctrl_to_spice.py then types
# cells/pump5v_ctrl.spice from it. Tcl rather than a .ys script only to read PDK_ROOT.
yosys -import
if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/ctrl

# the kit cells as blackboxes with their port directions, so that check sees the drivers
read_liberty -lib $lib
read_slang rtl/pump5v_ctrl.sv
hierarchy -check -top pump5v_ctrl
synth -top pump5v_ctrl -flatten
# flops first, then the combinational logic through abc onto the same library
dfflibmap -liberty $lib
abc -liberty $lib -dont_use *lpflow*
opt_clean -purge
# no constant drivers and no assign statements in the netlist: ctrl_to_spice.py rejects both
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec build/ctrl/pump5v_ctrl.v
