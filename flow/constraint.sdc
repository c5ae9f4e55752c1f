source /opt/signoff/sdc.tcl

# CLOCK
# Only the rising edge of p1 is used. No waveform is given, because the global route step
# redefines the clock from its period alone and would drop it.
create_clock -name p1 -period 250 [get_ports p1]
set_clock_uncertainty -setup 0.5 [get_clocks p1]
set_clock_uncertainty -hold 0.1 [get_clocks p1]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
# The ports meet ctrl and the macro's pins within the same layout, so drives and loads are
# those of small gates.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
set outside [at_mean_arrival p1]
set decisions [get_ports {da dbq}]
set other_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[get_full_name $port] ni {da dbq}} { lappend other_inputs $port }
}

# da changes after p1 falls and dbq after p2 rises, so both settle within 130 ns of the p1
# rising edge and neither changes before 115 ns.
set_input_delay {*}$outside -max 130 $decisions
set_input_delay {*}$outside -min 115 $decisions

# The remaining inputs are static trims or are synchronised inside (cal_start, pd), and get half
# a period. Like the decisions, they change only in p2.
set_input_delay {*}$outside -max 125 $other_inputs
set_input_delay {*}$outside -min 115 $other_inputs

# Controls pass latches in ctrl that close when p1 falls (controls of p2) or when p2 falls
# (controls of p1), so every output must settle within 110 ns of p1 rising.
set_output_delay {*}$outside -max 140 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# WEIGHT COPY
# The prepared weights stand still for at least a period before a frame start copies them into
# use, so the copy has no hold check. Without this exception each of the 211 bits gets a delay
# buffer against the skew between the two gated clocks.
set_false_path -hold -from [get_cells {product_code.bank*.next*}] \
  -to [get_cells {product_code.bank*.used*}]
