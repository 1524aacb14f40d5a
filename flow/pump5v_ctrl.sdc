# Timing constraints of pump5v_ctrl (docs/design.md, "The logic" and "Timing in one period").
# Read by the stock flow (flow/config.mk) and by flow/sta.tcl on the routed block, one corner at a
# time. The clock drivers' delays follow the corner: PUMP5V_CKC_NS and PUMP5V_CKW_NS, in ns,
# default to the slow corner's (the drivers at ss_cold, blk_clkdrv and tie), which the flow uses.
current_design pump5v_ctrl

proc pump5v_env {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  return $default
}
set t_ckc [pump5v_env PUMP5V_CKC_NS 3.86]  ;# CK1 rise to CKC rise: 2.64 ff_hot, 3.06 tt, 3.86 ss_cold
set t_ckw [pump5v_env PUMP5V_CKW_NS 5.71]  ;# CK1 rise to CKW rise: 4.75 ff_hot, 4.84 tt, 5.71 ss_cold

# CK1: the pump's phase-1 clock, 50 MHz, high 9.5 ns of 20 (the benches' clocks, 0.5 ns
# non-overlap with CK2, which the logic does not see).
create_clock -name CK1 -period 20.0 -waveform {0.0 9.5} [get_ports CK1]

# CKW: CK1 delayed by the drivers' two matched inverter chains (pump5v_clkdrv), both edges.
# That delay lies outside this block, so OpenSTA warns that CKW has no path from CK1 (1062) and
# takes the edge shift alone as CKW's source latency.
create_generated_clock -name CKW -source [get_ports CK1] -edges {1 2 3} \
  -edge_shift [list $t_ckw $t_ckw $t_ckw] [get_ports CKW]

# 5 % derate, early and late, on cells and nets (clock and data).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs are driven by small kit-sized gates (the drivers' chains and the comparator's latch are
# transistor-level blocks of about this strength); outputs load the drivers' gating and the core's
# discharge gate, a few fF each, plus wiring.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {CK1 CKW EN AMP SKIP OVR}]
set_load 0.02 [get_ports {HOLD DIS FULL READY}]

# SKIP: the comparator decides at CKC and its SR latch settles about 1 ns later for an ordinary
# decision (late near-tie decisions wait a period by design: skip_w takes SKIP at CKW). It moves
# no earlier than CKC itself.
set_input_delay -clock CK1 -max [expr {$t_ckc + 1.0}] [get_ports SKIP]
set_input_delay -clock CK1 -min $t_ckc [get_ports SKIP]

# OVR: the over-voltage comparator's latch (pump5v_ovp), clocked by CKO, which its own short
# chain makes from CK1. It settles 6.0 to 7.7 ns after CK1 rises (CKO 5.1 to 5.8 ns, then the
# decision), at least 12 ns before the next rise; the maximum leaves margin on that, the minimum
# is a CKO far shorter than the chain's. ovr_q takes it at
# CK1 and sets hold_w (CKW's flop) asynchronously: OpenSTA checks the set's release against CKW
# (recovery and removal), and flow/sta.tcl times the set through to HOLD.
set_input_delay -clock CK1 -max 12.0 [get_ports OVR]
set_input_delay -clock CK1 -min 0.5 [get_ports OVR]

# EN and AMP are asynchronous. EN goes to its synchroniser's first flop (en_meta) and AMP into
# FULL's flop (full_q), each of which may go metastable and resolves within a period, and EN also
# gates READY, a report whose fall with EN has no clock. No timing from either is meaningful:
# false paths.
set_false_path -from [get_ports {EN AMP}]

# HOLD and DIS must settle at least 2 ns before CK1 falls (the hold window, docs/design.md,
# "The technique"), and move only after CK1 rises (never while CK1 is low). FULL and READY are
# held to the same window.
set_output_delay -clock CK1 -clock_fall -max 2.0 [get_ports {HOLD DIS FULL READY}]
set_output_delay -clock CK1 -min 0.0 -add_delay [get_ports {HOLD DIS FULL READY}]
