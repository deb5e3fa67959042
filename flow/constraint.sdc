# ----------------------------------------------------------------------------
# constraint.sdc   mode decoder timing
# ----------------------------------------------------------------------------
current_design mode_ctrl

# ----------------------------------------------------------------------------
# Virtual clock
# ----------------------------------------------------------------------------
# EN, TM, BP and FC are static while the filter runs. The 10 ns period only
# bounds the delay from a pin change to the switch gates.
create_clock -name mode_clock -period 10.0

set_input_delay  2.0 -clock mode_clock [all_inputs]
set_output_delay 2.0 -clock mode_clock [all_outputs]

# ----------------------------------------------------------------------------
# Drive and loads
# ----------------------------------------------------------------------------
# 100 Ohm pin source (kOhm), 1 pF of core power switches, 0.2 pF of switch
# gates, 0.1 pF of capacitor segment switches
set_drive 0.1 [all_inputs]
set_load  1.0 [get_ports {ena enb}]
set_load  0.2 [get_ports {shunt shuntb sel selb inj injb}]
set_load  0.1 [get_ports {seg3 seg3b seg2 seg2b seg1 seg1b seg0 seg0b}]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
