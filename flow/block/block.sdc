# Block SDC of the eslice specification, section 9, for eslice_block.
# Units are those of the kit's Liberty (ns, pF); the sign-off STA checks
# them before it reads this file.  Each value below is the specification's;
# the block test (tests/60_block.test) compares them with section 9.

current_design eslice_block

# clock CLK with period 10.0 ns
create_clock -name CLK -period 10.0 [get_ports CLK]

# clock uncertainty 0.10 ns
set_clock_uncertainty 0.10 [get_clocks CLK]

# input and output delays 2.0 ns
set_input_delay 2.0 -clock [get_clocks CLK] [all_inputs -no_clocks]
set_output_delay 2.0 -clock [get_clocks CLK] [all_outputs]

# input transition 0.10 ns
set_input_transition 0.10 [all_inputs]

# output load 0.010 pF
set_load 0.010 [all_outputs]

# timing derates 1.05 late and 0.95 early
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# limits: max transition 1.00 ns, max capacitance 0.30 pF, max fanout 8
set_max_transition 1.00 [current_design]
set_max_capacitance 0.30 [current_design]
set_max_fanout 8 [current_design]
