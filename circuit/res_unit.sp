* ------------------------------------------------------------------------
* res_unit.sp   filter resistor unit, one R2
* ------------------------------------------------------------------------
.subckt res_unit a b vss

* 28.0 kOhm at typical. The length places the cutoff at 1.91 MHz at the
* default code, and at 1.44 and 2.62 MHz at ss_hot and ff_cold
xr  a  b  vss  sky130_fd_pr__res_high_po  w=1  l=84.9
.ends res_unit
