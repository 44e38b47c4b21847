# db_ctrl's constraints: the 1 MHz conversion clock and the budgets of its ports. Read by the flow
# (flow/config.mk) before the tree and again after it (flow/post_cts.tcl sets ::clock_tree_built),
# and by flow/sta.tcl, which judges the routed block one corner at a time.
current_design db_ctrl

# CLK: 1 MHz (the specification's conversion clock). Uncertainty: 0.25 ns for setup (the outside
# clock's jitter and skew to the macro's edge), 0.05 ns for hold (the tree's skew is propagated;
# this covers its on-chip variation).
create_clock -name clk -period 1000 [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Every input is driven by a buffer of the power manager or of the analog side's output stage.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# BS: the comparator's SR latch, which decides after each CMP_CLK rise (CLK's rise through the clock
# gate) and holds the decision; db_ctrl samples it on the next CLK fall, 500 ns later. The comparator's
# decision is within 50 ns by its row at every corner; 100 ns is budgeted. It cannot change before
# the rising edge that starts the decision (min 0).
set_input_delay -max 100 -clock clk [get_ports BS]
set_input_delay -min 0   -clock clk [get_ports BS]

# EN, OSR[1:0] and RST_N come from the power manager, asynchronous to CLK: EN passes two flops, RST_N
# asserts at once and is released through two flops, and OSR is latched on the third CLK rise after
# EN rises (the handshake holds it with EN). No phase of theirs is wrong, so they carry no hold
# check; an input delay of 200 ns (a fifth of the period) bounds the wire from the pin to the first
# flop.
set async_in [get_ports {EN RST_N OSR[*]}]
set_input_delay -max 200 -clock clk $async_in
set_false_path -hold -from $async_in

# Outputs. PD_N, INT_RST, CHOP and CMP_CLK drive the analog blocks (the header's driver, the bias,
# the integrator's reset switches and choppers, the StrongARM's clock buffer); COUNT and READY go to
# the power manager, which reads COUNT once READY is 1. Each must be settled 200 ns before the CLK
# rise after its edge: within 800 ns of a rising edge, and CHOP within 300 ns of its falling edge,
# 200 ns before the next decision (CMP_CLK: the path from the clock-gate latch through its AND
# gate). None may move before its edge (min 0). Load: a few minimum gates and ~100 um of wire, 20 fF.
set_output_delay -max 200 -clock clk [all_outputs]
set_output_delay -min 0   -clock clk [all_outputs]
set_load 0.020 [all_outputs]

# The clock-gate latch (cg_q, transparent while CLK is low) is cleared by the internal reset rst_n_i.
# Synthesis folds that reset into the latch's gate and data: GATE = !(CLK & rst_n_i),
# D = cg_en & rst_n_i. rst_n_i comes from the flop rst_q[1] and rises just after a CLK rise, while CLK
# is high, so the clock-gating check inferred on that NAND fails by half a period. It is no clock
# enable: while rst_n_i is 0, D is 0, and when it rises the latch closes holding 0, since cg_en is
# cleared by the same reset and is still 0 after that edge. So the NAND's arc from rst_n_i to the
# latch's GATE is disabled (a false path or set_disable_inferred_clock_gating would serve, but the
# flow's write_sdc drops the latter and OpenSTA warns on the former); the path stays untimed, as
# an asynchronous clear, and the gating check of CMP_CLK's AND gate (CLK & cg_q) stays. The NAND is
# found from the latch and its reset pin as the input that no clock reaches; a netlist of another
# shape stops here.
set cg_latch [get_cells -of_objects [get_pins -of_objects [get_nets cg_q] -filter "direction == output"]]
if {[llength $cg_latch] != 1} { error "db_ctrl.sdc: no single driver of net cg_q" }
set cg_gate_pin [get_pins -of_objects [get_nets -of_objects [get_pins [get_full_name $cg_latch]/GATE]] \
                   -filter "direction == output"]
set cg_gater [get_cells -of_objects $cg_gate_pin]
if {[llength $cg_gater] != 1 || ![string match *nand2* [get_full_name [get_lib_cells -of_objects $cg_gater]]]} {
  error "db_ctrl.sdc: the clock-gate latch's GATE is not driven by one NAND2 of CLK and rst_n_i"
}
set cg_rst_pins {}
foreach pin [get_pins -of_objects $cg_gater -filter "direction == input"] {
  if {[get_property $pin clocks] eq ""} { lappend cg_rst_pins [get_property $pin lib_pin_name] }
}
if {[llength $cg_rst_pins] != 1} { error "db_ctrl.sdc: the latch's NAND2 has not one input without a clock" }
set_disable_timing -from [lindex $cg_rst_pins 0] -to [get_property $cg_gate_pin lib_pin_name] $cg_gater
