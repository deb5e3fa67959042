# ----------------------------------------------------------------------------
# preserve.tcl   keep the input gates and nets
# ----------------------------------------------------------------------------

# supplies
# global_connect skips a cell once it is untouchable, so the input gates get
# their supply pins here, ahead of the platform's grid script.
add_global_connection -net VDD -pin_pattern {^VPWR$|^VPB$} -power
add_global_connection -net VSS -pin_pattern {^VGND$|^VNB$} -ground
global_connect

# untouchable
set_dont_touch [get_cells {gate_tm1 gate_tm0 gate_bp gate_fc3 gate_fc2 gate_fc1 gate_fc0}]
set_dont_touch [get_nets  {en tm1 tm0 bp fc3 fc2 fc1 fc0}]
