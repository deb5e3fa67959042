* ------------------------------------------------------------------------
* otra.sp   differential OTRA, core with compensation and gates
* ------------------------------------------------------------------------
.subckt otra vdd vss en enb n p voa vob
xgate  vdd  vss  en   enb  top  bes       otra_gate
xcore  top  bes  vss  n    p    voa  vob  g1  g2  h1  h2  otra_core
xcomp  g1   g2   h1   h2   vss            otra_comp
.ends otra
