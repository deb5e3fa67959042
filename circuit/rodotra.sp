* ------------------------------------------------------------------------
* rodotra.sp   differential OTRA filter, top cell
* ------------------------------------------------------------------------
.subckt rodotra vdd vss inp inn outp outn en tm1 tm0 vref bp fc3 fc2 fc1 fc0

* ------------------------------------------------------------------------
* Mode logic and bias
* ------------------------------------------------------------------------
xlogic  vdd vss en tm1 tm0 bp fc3 fc2 fc1 fc0 ena enb shunt shuntb sel selb inj injb
+       seg3 seg3b seg2 seg2b seg1 seg1b seg0 seg0b    mode_logic
xbias   vdd vss ena enb ib_bufp ib_bufn ib_src         bias_ref

* ------------------------------------------------------------------------
* OTRA
* ------------------------------------------------------------------------
xotra   vdd vss enb n p voa vob                        otra

* ------------------------------------------------------------------------
* Passive network
* ------------------------------------------------------------------------
xnet    inp inn xp xn n p voa vob seg3 seg3b seg2 seg2b seg1 seg1b seg0 seg0b
+       sel selb vdd vss                               rc_network

* ------------------------------------------------------------------------
* Test path and buffer select
* ------------------------------------------------------------------------
* the source's regulation loop closes here, sense on the replica's top
xsource vdd vss vref vr_src vr_src itest ib_src inj injb test_source
xswitch vdd vss inp inn xp xn voa vob binp binn itest n
+       shunt shuntb sel selb inj injb                 test_switch

* ------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------
xbufp   vdd vss binp outp outp ib_bufp ena enb         out_buffer
xbufn   vdd vss binn outn outn ib_bufn ena enb         out_buffer

* estimated wire load, x within its 100 fF
cw_xp   xp    vss  20f
cw_xn   xn    vss  20f
* estimated wire load, MIM bottom plates and routing
cw_n    n     vss  40f
cw_p    p     vss  40f
cw_voa  voa   vss  40f
cw_vob  vob   vss  40f
.ends rodotra
