* ------------------------------------------------------------------------
* rc_network.sp   filter resistors and capacitor arrays of both halves
* ------------------------------------------------------------------------
.subckt rc_network inp inn xp xn n p voa vob seg3 seg3b seg2 seg2b seg1 seg1b
+                  seg0 seg0b sel selb vdd vss

* ------------------------------------------------------------------------
* Resistors
* ------------------------------------------------------------------------
* One res_high_po unit is R2; R1 is two units in series, so G2 = 2 G1
* holds at every corner. The unit length sets the extracted filter's
* cutoff at the default code to 1.44 MHz at ss_hot and 2.61 MHz at
* ff_cold, whose geometric mean of 1.94 MHz is the middle of the 1.4 to
* 2.7 MHz window. Typical lands at 1.91 MHz.
xr2p    inp   xp    vss  res_unit
xr1pa   voa   r1pm  vss  res_unit
xr1pb   r1pm  n     vss  res_unit

xr2n    inn   xn    vss  res_unit
xr1na   vob   r1nm  vss  res_unit
xr1nb   r1nm  p     vss  res_unit

* ------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------
* C1 and C2 as switched arrays, 2.0 pF each at the default code in
* low-pass mode; top plates on x, bottom plates on the low-impedance nodes.
* sel, which sets the buffers on the OTRA outputs, also connects each
* array's band-pass unit.
xc1p    xp  n    seg3 seg3b seg2 seg2b seg1 seg1b seg0 seg0b sel selb vdd vss  cap_array
xc2p    xp  voa  seg3 seg3b seg2 seg2b seg1 seg1b seg0 seg0b sel selb vdd vss  cap_array
xc1n    xn  p    seg3 seg3b seg2 seg2b seg1 seg1b seg0 seg0b sel selb vdd vss  cap_array
xc2n    xn  vob  seg3 seg3b seg2 seg2b seg1 seg1b seg0 seg0b sel selb vdd vss  cap_array
.ends rc_network
