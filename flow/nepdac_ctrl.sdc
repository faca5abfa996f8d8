current_design nepdac_ctrl

# port budgets count from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]

# latch_clk leaves the kit's clock gate for the switch latches, so it is timed as a generated
# clock on its port, combinational from clk. The gate's own setup and hold arcs time clk_en,
# launched at the falling edge, against clk's rising edge at its gate pin.
create_generated_clock -name latch_clk -source [get_ports clk] -combinational [get_ports latch_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set host_inputs [get_ports {rst_n pd cal_start din[*] we addr[*] wdata[*]}]
set host_outputs [get_ports {rdata[*] rrange cal_done cal_busy cal_incomplete range_any}]
set data_outputs [get_ports {d_t[*] d_b[*]}]
set core_outputs [get_ports {park_u[*] park_ub[*] park_r park_rb temp_en sk[*] srb[*] \
    cmp_en cmp_enb eq eqb cmp_clk clk_en pd_core}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [concat $host_inputs [get_ports cmp_out]]

# about 200 um of wire to the core beside the controller, and a switch or latch gate
set_load 0.03 [concat $data_outputs $core_outputs [get_ports latch_clk]]
set_load 0.02 $host_outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set outside [at_mean_arrival clk]

# host: its registers run on clk and launch or sample at the rising edge; a fifth of the
# period is its clock-to-output or setup with the wires, and it may move right at the edge
set_input_delay {*}$outside -max 4.0 $host_inputs
set_input_delay {*}$outside -min 0.0 $host_inputs
set_output_delay {*}$outside -max 4.0 $host_outputs
set_output_delay {*}$outside -min 0.0 $host_outputs

# comparator: cmp_clk rises at one rising edge and cmp_out is taken at the next; cmp_out
# follows cmp_clk by 2.06 to 2.42 ns (cmp bench at tt, ss_cold and ff_hot, 2026-12-21), so
# half a period bounds it
set_input_delay {*}$outside -max 10.0 [get_ports cmp_out]
set_input_delay {*}$outside -min 0.0 [get_ports cmp_out]

# analog core lines: they set switches, caldacs and the comparator, none is sampled by a clock
# in the core, and each acts within a 100 ns compare slot; a quarter period is left for wires
set_output_delay {*}$outside -max 5.0 $core_outputs
set_output_delay {*}$outside -min 0.0 $core_outputs

# d_t and d_b leave at the falling edge of clk and the switch latches take them at the next
# rising edge of latch_clk, half a period later. A latch senses d in a pulse of its clock
# buffer that starts 0.15 to 0.27 ns after latch_clk rises and ends at most 2.12 ns after it
# (latch bench at tt, ss_cold and ff_hot, -40 to 85 C, 2026-12-21): d must settle 1 ns before
# the edge and hold 2.5 ns after it.
set_output_delay -clock latch_clk -max 1.0 $data_outputs
set_output_delay -clock latch_clk -min -2.5 $data_outputs
