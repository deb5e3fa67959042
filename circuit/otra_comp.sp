* ------------------------------------------------------------------------
* otra_comp.sp   Miller RC of the OTRA second stage
* ------------------------------------------------------------------------
.subckt otra_comp g1 g2 h1 h2 vss

* Each capacitor runs from a second-stage output to the first-stage output
* of the other half, which is the inverting input of that output.
* 1.1 pF sets Rm*f near 5e12 Ohm*Hz at tt with the output mirrors that
* give up a share to the common-mode loads; the top plate faces g.
* 8.0 kOhm, above 1/gm2 of the second stage, puts the Miller zero in the
* left half plane, whose lead holds the margin at the slow corners and at
* the slow, low-RC crossing. Rz*Cc keeps 1/(2 pi Rz Cc) near 18.5 MHz at tt.
xcc1  g2  z1  sky130_fd_pr__cap_mim_m3_1  w=23.5  l=23.5
xrz1  z1  h1  vss  sky130_fd_pr__res_high_po  w=1  l=22.3
xcc2  g1  z2  sky130_fd_pr__cap_mim_m3_1  w=23.5  l=23.5
xrz2  z2  h2  vss  sky130_fd_pr__res_high_po  w=1  l=22.3
.ends otra_comp
