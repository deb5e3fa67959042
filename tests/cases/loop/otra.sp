* ------------------------------------------------------------------------
* otra.sp   known OTRA wrapper for the loop bench tests
* ------------------------------------------------------------------------
.subckt otra vdd vss en enb n p voa vob
xgate  vdd  vss  en   enb  top  bes       otra_gate
xcore  top  bes  n    p    voa  vob  g1  g2
+      h1   h2   otra_core
xcomp  g1   g2   h1   h2   vss            otra_comp  $ compensation
.ends otra
