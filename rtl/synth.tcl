# Synthesis of pump5v's logic onto sky130_fd_sc_hd (tt Liberty), one netlist a cell. Run from the
# repository root:
#   mkdir -p build/ctrl && TMPDIR=/tmp yosys -q -c rtl/synth.tcl
# Writes build/ctrl/pump5v_gate.v and build/ctrl/pump5v_sup.v (not committed); rtl/ctrl_to_spice.py
# then types cells/pump5v_gate.spice and cells/pump5v_sup.spice from them. It first elaborates
# rtl/pump5v_ctrl.sv, the two wired as the top cell wires them, and fails if that does not check.
# Tcl rather than a .ys script only to read PDK_ROOT.
yosys -import
if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set srcs {rtl/pump5v_gate.sv rtl/pump5v_sup.sv rtl/pump5v_ctrl.sv}
file mkdir build/ctrl

# the whole logic, elaborated and checked (nothing written)
read_slang {*}$srcs
hierarchy -check -top pump5v_ctrl
yosys proc
check -assert
design -reset

foreach top {pump5v_gate pump5v_sup} {
  # the kit cells as blackboxes with their port directions, so that check sees the drivers
  read_liberty -lib $lib
  read_slang rtl/$top.sv
  hierarchy -check -top $top
  synth -top $top -flatten
  # flops first, then the combinational logic through abc onto the same library (no lpflow
  # cells: they are the kit's power-gating cells)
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
  write_verilog -noattr -noexpr -nohex -nodec build/ctrl/$top.v
  design -reset
}
