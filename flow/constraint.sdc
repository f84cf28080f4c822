current_design menbias_seq

set period 100.0
set budget [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]

# derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# inputs
# en, pd and ref_ok have no phase to clk, and count is held while a wake runs,
# so none of them takes an input delay. Their hold checks are cut and a max
# delay into the register pins bounds them instead. All three clear flops
# asynchronously (ref_ok the synchroniser and the ready flop), so on the reset
# pins the max delay stands for recovery and the cut for removal. A release
# near an edge is harmless, because only the synchronisers' first stages and
# remaining, which reloads on every edge until the release, take a new value
# there. The max delay names its endpoints, since one without -to also reaches
# the clock tree's dummy load, where the final report never ends.
set quiet_inputs [get_ports {en pd ref_ok count[*]}]
set register_inputs [concat [all_registers -data_pins] [all_registers -async_pins]]
set_false_path -hold -from $quiet_inputs
set_max_delay $budget -from $quiet_inputs -to $register_inputs

# outputs
# stup_rel and buf_en go to the level shifters and ready to the readout, none
# of them clocked by clk. The max delay also covers ref_ok to ready, which is
# a single gate.
set_max_delay $budget -to [get_ports {stup_rel buf_en ready}]
