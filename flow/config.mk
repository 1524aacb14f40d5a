# Stock OpenROAD flow (ORFS, $FLOW_HOME) for pump5v_ctrl on sky130hd, run by flow/flow.py:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=... NUM_CORES=2
# Paths are relative to the project's root (flow.py runs make from there).
export DESIGN_NAME     = pump5v_ctrl
export DESIGN_NICKNAME = pump5v_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = rtl/pump5v_gate.sv rtl/pump5v_sup.sv rtl/pump5v_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = flow/pump5v_ctrl.sdc

# Both corners in the flow, so it repairs both: the kit's slow (ss, 1.60 V, -40 C; the project's
# ss_cold is ss, 1.62 V, -40 C) and fast (ff, 1.95 V, -40 C: the fastest hd Liberty, for hold)
# views of sky130_fd_sc_hd.
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# About 75 cells: a 40 x 40 um core holds them at about 25 % and one met4 and one met5 stripe
# of the stock grid (pitch 27 um, offset 13.6 um).
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.45

# No port buffers: the block's ports join its neighbours (the drivers' gating, the core's discharge
# gate, the comparator's latch) by short wires, as in the typed netlist that the loop simulates
# (rtl/synth.tcl), and a buffer after HOLD's flop would spend 0.3 ns of its window at the slow corner.
export DONT_BUFFER_PORTS = 1

# A clock tree on CK1 only. CKW clocks just the two flops that take SKIP (hold_w, skip_w), straight
# from the drivers' chain as in the typed netlist; a tree there cost 0.43 ns of HOLD's window at
# the slow Liberty.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets CK1
