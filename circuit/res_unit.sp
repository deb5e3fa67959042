* ------------------------------------------------------------------------
* res_unit.sp   filter resistor unit, one R2
* ------------------------------------------------------------------------
.subckt res_unit a b vss

* 26.9 kOhm at typical. The length places the cutoff at 1.91 MHz at the
* default code, and at 1.44 and 2.61 MHz at ss_hot and ff_cold
xr  a  b  vss  sky130_fd_pr__res_high_po  w=1  l=81.4
.ends res_unit
