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
* One res_high_po unit is R2; R1 is two units in series, so G2 = 2 G1
* holds at every corner. The unit length places the transistor-level
* cutoff at 1.91 MHz at typical at the default code, the middle of the
* window once the passives' own corner spread is taken.
xr2p    inp   xp    vss  res_unit
xr1pa   voa   r1pm  vss  res_unit
xr1pb   r1pm  n     vss  res_unit

xr2n    inn   xn    vss  res_unit
xr1na   vob   r1nm  vss  res_unit
xr1nb   r1nm  p     vss  res_unit

* C1 and C2 as switched arrays, 2.0 pF each at the default code in
* low-pass mode; top plates on x, bottom plates on the low-impedance nodes.
* sel, which sets the buffers on the OTRA outputs, also connects each
* array's band-pass unit.
xc1p    xp  n    seg3 seg3b seg2 seg2b seg1 seg1b seg0 seg0b sel selb vdd vss  cap_array
xc2p    xp  voa  seg3 seg3b seg2 seg2b seg1 seg1b seg0 seg0b sel selb vdd vss  cap_array
xc1n    xn  p    seg3 seg3b seg2 seg2b seg1 seg1b seg0 seg0b sel selb vdd vss  cap_array
xc2n    xn  vob  seg3 seg3b seg2 seg2b seg1 seg1b seg0 seg0b sel selb vdd vss  cap_array

* ------------------------------------------------------------------------
* Test path and buffer select
* ------------------------------------------------------------------------
xsource vdd vss vref itest ib_src inj injb             test_source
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
