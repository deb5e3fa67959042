* ------------------------------------------------------------------------
* res_unit.sp   filter resistor unit, one R2
* ------------------------------------------------------------------------
.subckt res_unit a b vss

* 27.9 kOhm at typical; the length places the cutoff at 1.91 MHz at the
* default code
xr  a  b  vss  sky130_fd_pr__res_high_po  w=1  l=84.6
.ends res_unit
