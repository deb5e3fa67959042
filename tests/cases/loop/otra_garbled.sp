* ------------------------------------------------------------------------
* otra_garbled.sp   OTRA wrapper cut off before its end
* ------------------------------------------------------------------------
.subckt otra vdd vss en enb n p voa vob
xgate  vdd  vss  en   enb  top  bes       otra_gate
xcore  top  bes  n    p    voa  vob  g1  g2  h1  h2  otra_core
