* ------------------------------------------------------------------------
* core_ports.sp   otra_core ports as the loop bench reads them
* ------------------------------------------------------------------------
.subckt otra_core top bes n p voa vob g1 g2 h1 h2
.ends otra_core
