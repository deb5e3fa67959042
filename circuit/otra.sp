* ------------------------------------------------------------------------
* otra.sp   differential OTRA, core with compensation and header
* ------------------------------------------------------------------------
.subckt otra vdd vss enb n p voa vob
xgate  vdd  vss  enb  top                 otra_gate
xcore  top  vss  n    p    voa  vob  g1  g2  h1  h2  otra_core
xcomp  g1   g2   h1   h2   vss            otra_comp
.ends otra
