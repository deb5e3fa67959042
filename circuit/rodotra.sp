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

* ------------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------------
* Half-perimeter length of each net in the floorplan at 0.09 fF/um
* (doc/floorplan.py); the two nets of a differential pair take the longer
* one's, since they are routed alike. n also runs to the test switches.
cw_xp     xp      vss  18f
cw_xn     xn      vss  18f
cw_n      n       vss  37f
cw_p      p       vss  25f
cw_voa    voa     vss  21f
cw_vob    vob     vss  21f
cw_binp   binp    vss  6f
cw_binn   binn    vss  6f
cw_inp    inp     vss  15f
cw_inn    inn     vss  15f
cw_itest  itest   vss  20f
cw_vrsrc  vr_src  vss  2f

* bias lines
cw_ibp    ib_bufp vss  14f
cw_ibn    ib_bufn vss  12f
cw_ibs    ib_src  vss  22f

* controls
cw_ena    ena     vss  58f
cw_enb    enb     vss  59f
cw_sel    sel     vss  44f
cw_selb   selb    vss  44f
cw_shunt  shunt   vss  41f
cw_shuntb shuntb  vss  40f
cw_inj    inj     vss  44f
cw_injb   injb    vss  46f
cw_seg0   seg0    vss  24f
cw_seg0b  seg0b   vss  25f
cw_seg1   seg1    vss  12f
cw_seg1b  seg1b   vss  12f
cw_seg2   seg2    vss  13f
cw_seg2b  seg2b   vss  13f
cw_seg3   seg3    vss  13f
cw_seg3b  seg3b   vss  13f
.ends rodotra
