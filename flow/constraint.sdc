# ----------------------------------------------------------------------------
# constraint.sdc   mode decoder timing
# ----------------------------------------------------------------------------
current_design mode_ctrl

# ----------------------------------------------------------------------------
# Virtual clock
# ----------------------------------------------------------------------------
# EN and TM are static while the filter runs. The 10 ns period only bounds
# the delay from a pin change to the switch gates.
create_clock -name mode_clock -period 10.0

set_input_delay  2.0 -clock mode_clock [all_inputs]
set_output_delay 2.0 -clock mode_clock [all_outputs]

# ----------------------------------------------------------------------------
# Drive and loads
# ----------------------------------------------------------------------------
# 100 Ohm pin source (kOhm), 1 pF of core power switches, 0.2 pF of switch gates
set_drive 0.1 [all_inputs]
set_load  1.0 [get_ports {ena enb}]
set_load  0.2 [get_ports {tst tstb inj injb}]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
