* ------------------------------------------------------------------------
* out_buffer.sp   rail-to-rail unity-gain output buffer
* ------------------------------------------------------------------------
.subckt out_buffer vdd vss inp inn out ibias en enb

* ------------------------------------------------------------------------
* Bias input and enable
* ------------------------------------------------------------------------
* 10 uA at 0.2 V overdrive; long L for mirror matching, ibias stays above 0.7 V
xmp_bias     ibias pb    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=36   l=4    ad=10.44 as=10.44 pd=72.58  ps=72.58

* The diode is closed through a gate so that a reference still sinking in
* power-down pulls ibias low instead of drawing current through the buffer.
* gate-only path, so minimum size
xmp_bias_sw  ibias enb   pb    vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58   ps=4.58
xmn_bias_sw  ibias en    pb    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58   ps=4.58

* power-down clamp, minimum size for low leakage
xmp_off_pb   pb    en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58

* ------------------------------------------------------------------------
* Bias branches
* ------------------------------------------------------------------------
* NMOS gate line, 5 uA; weak inversion keeps the tail Vdsat near 0.1 V
xmp_tap_nb   nb    pb    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=18   l=4    ad=5.22  as=5.22  pd=36.58  ps=36.58
xmn_nb       nb    nb    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
xmn_off_nb   nb    enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58

* PMOS tail gate line, 5 uA; low density for a 0.13 V tail Vdsat
xmn_tap_pt   pt    nb    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
xmp_pt       pt    pt    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=30   l=2    ad=8.7   as=8.7   pd=60.58  ps=60.58
xmp_off_pt   pt    en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58

* cascode gate, 5 uA; narrow long diode puts cb 0.3 V above the cascode Vgs
xmp_tap_cb   cb    pb    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=18   l=4    ad=5.22  as=5.22  pd=36.58  ps=36.58
xmn_cb       cb    cb    vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=5    ad=0.29  as=0.29  pd=2.58   ps=2.58
xmn_off_cb   cb    enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58

* class-AB reference, NMOS side, 5 uA
* replicas at the density of xmn_ab and xmn_out; 40/1.9 sets Iq near 140 uA
xmp_tap_an   an    pb    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=18   l=4    ad=5.22  as=5.22  pd=36.58  ps=36.58
xmn_rep_ab   an    an    ar    vss   sky130_fd_pr__nfet_01v8_lvt  w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
xmn_rep_out  ar    ar    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=1.9  l=0.5  ad=0.551 as=0.551 pd=4.38   ps=4.38
xmn_off_an   an    enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58

* class-AB reference, PMOS side, 5 uA
* replicas at the density of xmp_ab and xmp_out; 200/9 sets Iq near 140 uA
* The two diodes take 1.55 V at ss_cold, so the NMOS tap runs with 75 mV and
* Iq there falls to about 100 uA.
xmn_tap_ap   ap    nb    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
xmp_rep_ab   ap    ap    aq    aq    sky130_fd_pr__pfet_01v8_lvt  w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xmp_rep_out  aq    aq    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=9    l=1    ad=2.61  as=2.61  pd=18.58  ps=18.58
xmp_off_ap   ap    en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58

* ------------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------------
* The NMOS pair sits in its own p-well inside a deep n-well, with the body
* tied to tn, so the body effect stays out of the input range.
* The PMOS pair's n-well is tied to inn, which is the output in use. The
* gate-to-well charge then follows the input even where the PMOS tail
* leaves saturation near VDD/2 + 0.3 V at ss_cold. The source junctions
* are forward biased by Vsg (0.1 to 0.46 V), which draws 4.4 nA at most
* (ss_hot) and lowers |Vt| by about 0.1 V.

* NMOS pair, 10 uA each; standard threshold keeps tn low enough for drain
* headroom at VDD - 0.35 V. The small area holds the input capacitance
* where the tail leaves saturation near VDD/2 - 0.3 V at ss_cold; the pair
* alone has 2.1 mV sigma(Vos).
xmn_in_n     fl    inn   tn    tn    sky130_fd_pr__nfet_01v8      w=10   l=0.5  ad=2.9   as=2.9   pd=20.58  ps=20.58
xmn_in_p     gp    inp   tn    tn    sky130_fd_pr__nfet_01v8      w=10   l=0.5  ad=2.9   as=2.9   pd=20.58  ps=20.58

* 20 uA tail, 0.09 V Vdsat
xmn_tail     tn    nb    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=40   l=2    ad=11.6  as=11.6  pd=80.58  ps=80.58

* PMOS pair, 10 uA each; 50 um2 for 2.2 mV sigma(Vos) of the pair
* short L lowers |Vt| by 40 mV at ss_cold, which widens the overlap
xmp_in_n     bl    inn   tp    inn   sky130_fd_pr__pfet_01v8_lvt  w=100  l=0.5  ad=29    as=29    pd=200.58 ps=200.58
xmp_in_p     br    inp   tp    inn   sky130_fd_pr__pfet_01v8_lvt  w=100  l=0.5  ad=29    as=29    pd=200.58 ps=200.58

* 20 uA tail, 0.13 V Vdsat
xmp_tail     tp    pt    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=120  l=2    ad=34.8  as=34.8  pd=240.58 ps=240.58

* ------------------------------------------------------------------------
* Summing stage
* ------------------------------------------------------------------------
* top sources, 25 uA; 360 um2 and 0.2 V overdrive keep their offset share
* at 0.4 mV, and 25 uA sets the falling slew rate
xmp_top_l    fl    pb    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=90   l=4    ad=26.1  as=26.1  pd=180.58 ps=180.58
xmp_top_r    gp    pb    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=90   l=4    ad=26.1  as=26.1  pd=180.58 ps=180.58

* left floating source; wide PMOS brings fl level with gp, which cancels
* the drain-voltage offset of the NMOS pair and the top sources
xmp_float    ml    ap    fl    fl    sky130_fd_pr__pfet_01v8_lvt  w=36   l=1    ad=10.44 as=10.44 pd=72.58  ps=72.58
xmn_float    fl    an    ml    vss   sky130_fd_pr__nfet_01v8_lvt  w=6    l=1    ad=1.74  as=1.74  pd=12.58  ps=12.58

* class-AB control, 7.5 uA each, at the density of the replicas
xmp_ab       gn    ap    gp    gp    sky130_fd_pr__pfet_01v8_lvt  w=12   l=1    ad=3.48  as=3.48  pd=24.58  ps=24.58
xmn_ab       gp    an    gn    vss   sky130_fd_pr__nfet_01v8_lvt  w=6    l=1    ad=1.74  as=1.74  pd=12.58  ps=12.58

* cascodes, 15 uA; wide for 0.12 V Vdsat under gn at ff_hot
xmn_cas_l    ml    cb    bl    vss   sky130_fd_pr__nfet_01v8      w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xmn_cas_r    gn    cb    br    vss   sky130_fd_pr__nfet_01v8      w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58

* bottom mirror, 26 uA; 45 um2 for a 0.4 mV offset share
* Gate area is held there because the mirror pole at ml sits near 100 MHz.
xmn_bot_l    bl    ml    vss   vss   sky130_fd_pr__nfet_01v8      w=15   l=3    ad=4.35  as=4.35  pd=30.58  ps=30.58
xmn_bot_r    br    ml    vss   vss   sky130_fd_pr__nfet_01v8      w=15   l=3    ad=4.35  as=4.35  pd=30.58  ps=30.58
xmn_off_ml   ml    enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58

* ------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------
* 140 uA quiescent; low density keeps gp - gn above 0.2 V at ss_cold
* PMOS L = 1 raises Vsg at ff_hot to leave headroom for the top sources
xmp_out      out   gp    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=200  l=1    ad=58    as=58    pd=400.58 ps=400.58
xmn_out      out   gn    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=40   l=0.5  ad=11.6  as=11.6  pd=80.58  ps=80.58

* power-down clamps, each output gate to its own rail
xmp_off_gp   gp    en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xmn_off_gn   gn    enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58

* Miller capacitors, 1.9 pF each; set the closed-loop bandwidth near 25 MHz
xc_miller_p  gp    out   sky130_fd_pr__cap_mim_m3_1  w=31 l=31
xc_miller_n  gn    out   sky130_fd_pr__cap_mim_m3_1  w=31 l=31
.ends out_buffer
