* ------------------------------------------------------------------------
* otra.sp   differential OTRA, core with compensation and header
* ------------------------------------------------------------------------
.subckt otra vdd vss enb n p voa vob
xgate  vdd  vss  enb  top                 otra_gate
xcore  top  vss  n    p    voa  vob  g1  g2  h1  h2  otra_core
xcomp  g1   g2   h1   h2   vss            otra_comp

* wire loads between the blocks, from the floorplan (doc/floorplan.py); g1
* and g2, and h1 and h2, are routed alike at the longer one's length
cw_g1  g1   vss  7f
cw_g2  g2   vss  7f
cw_h1  h1   vss  5f
cw_h2  h2   vss  5f
cw_top top  vss  8f
.ends otra
