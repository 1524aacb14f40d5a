# OpenSTA on the routed pump5v_ctrl (the stock flow's 6_final.v and 6_final.spef), one corner:
#   PUMP5V_LIB (the corner's Liberty), PUMP5V_RESULTS (the flow's results folder),
#   PUMP5V_CKC_NS and PUMP5V_CKW_NS (the corner's clock-driver delays, read by the SDC).
# Ends with the worst setup and hold slacks over every path, which flow/flow.py reads.
foreach v {PUMP5V_LIB PUMP5V_RESULTS PUMP5V_CKC_NS PUMP5V_CKW_NS} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { puts stderr "sta.tcl: $v is not set"; exit 1 }
}
set res $::env(PUMP5V_RESULTS)
read_liberty $::env(PUMP5V_LIB)
read_verilog $res/6_final.v
link_design pump5v_ctrl
read_spef $res/6_final.spef
read_sdc flow/pump5v_ctrl.sdc
set_propagated_clock [all_clocks]
# OpenSTA leaves out paths through a flop's set and clear by default; ovr_q reaches HOLD through
# hold_w's set, so that path is timed too (recovery and removal are checked by default)
sta::set_preset_clr_arcs_enabled 1
# every register and port must be constrained: an unclocked register or an unconstrained
# endpoint would leave a path out of the slacks below
check_setup -verbose -unconstrained_endpoints -no_clock -generated_clocks -loops
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
# flow.py reads these two lines ("worst slack max X", "worst slack min Y")
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit 0
