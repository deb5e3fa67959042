* ------------------------------------------------------------------------
* mode_pins.sp   BP and FC pins of the filter benches
* ------------------------------------------------------------------------
* Static levels through 100 Ohm, as EN is driven. The including deck sets
* bp_level (0 or 1) and fc_code (0 to 15).
vbp    bp_s   0  {vdd*bp_level}
rbp    bp_s   bp     100
vfc3   fc3_s  0  {vdd*floor(fc_code/8)}
vfc2   fc2_s  0  {vdd*(floor(fc_code/4) - 2*floor(fc_code/8))}
vfc1   fc1_s  0  {vdd*(floor(fc_code/2) - 2*floor(fc_code/4))}
vfc0   fc0_s  0  {vdd*(fc_code - 2*floor(fc_code/2))}
rfc3   fc3_s  fc3    100
rfc2   fc2_s  fc2    100
rfc1   fc1_s  fc1    100
rfc0   fc0_s  fc0    100
