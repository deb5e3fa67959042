* ------------------------------------------------------------------------
* otra_comp.sp   Miller RC of the OTRA second stage
* ------------------------------------------------------------------------
.subckt otra_comp g1 g2 h1 h2 vss

* Each capacitor runs from a second-stage output to the first-stage output
* of the other half, which is the inverting input of that output.
* 1.35 pF sets Rm*f near 5.4e12 Ohm*Hz at tt; the top plate faces g.
* 6.5 kOhm, above 1/gm2 of the second stage, puts the Miller zero in the
* left half plane, whose lead holds the margin at the slow corners and at
* the slow, low-RC crossing; 5.0 kOhm left 44 deg there at code 0.
xcc1  g2  z1  sky130_fd_pr__cap_mim_m3_1  w=26  l=26
xrz1  z1  h1  vss  sky130_fd_pr__res_high_po  w=1  l=18.2
xcc2  g1  z2  sky130_fd_pr__cap_mim_m3_1  w=26  l=26
xrz2  z2  h2  vss  sky130_fd_pr__res_high_po  w=1  l=18.2
.ends otra_comp
