# ----------------------------------------------------------------------------
# preserve.tcl   keep the TM gates and the input nets
# ----------------------------------------------------------------------------

# supplies
# global_connect skips a cell once it is untouchable, so the two gates get
# their supply pins here, ahead of the platform's grid script.
add_global_connection -net VDD -pin_pattern {^VPWR$|^VPB$} -power
add_global_connection -net VSS -pin_pattern {^VGND$|^VNB$} -ground
global_connect

# untouchable
set_dont_touch [get_cells {gate_tm1 gate_tm0}]
set_dont_touch [get_nets {en tm1 tm0}]
