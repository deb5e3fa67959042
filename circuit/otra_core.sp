* ------------------------------------------------------------------------
* otra_core.sp   differential OTRA core, self-biased class AB
* ------------------------------------------------------------------------
.subckt otra_core top bes n p voa vob g1 g2 h1 h2

* ------------------------------------------------------------------------
* Input node n
* ------------------------------------------------------------------------
* Every device of the input stacks sits at the same trip point, so each
* stack carries its current with no tail source. Rin is set by the sum of
* the diode conductances less what the cross-connected mirrors cancel.

* wide inverter pair: 230 uS of the 330 uS diode conductance
xmn_inv_n   n  n  bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=1.6   l=1.5  ad=0.464 as=0.464 pd=3.78  ps=3.78
xmp_inv_n   n  n  top  top  sky130_fd_pr__pfet_01v8_lvt  w=4.3   l=0.8  ad=1.247 as=1.247 pd=9.18  ps=9.18

* class AB cells, diode at n, mirror into p
* 3 uA each; four cells cancel 25% of the diode conductance at p
* minimum width and long L keep the capacitance on n low
xmn_dio0_n  n  n  bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4.0  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmp_dio0_n  n  n  top  top  sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=1.4  ad=0.174 as=0.174 pd=1.78  ps=1.78
xmn_mir0_n  p  n  bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4.0  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmp_mir0_n  p  n  top  top  sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=1.4  ad=0.174 as=0.174 pd=1.78  ps=1.78

xmn_dio1_n  n  n  bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4.0  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmp_dio1_n  n  n  top  top  sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=1.4  ad=0.174 as=0.174 pd=1.78  ps=1.78
xmn_mir1_n  p  n  bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4.0  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmp_mir1_n  p  n  top  top  sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=1.4  ad=0.174 as=0.174 pd=1.78  ps=1.78

xmn_dio2_n  n  n  bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4.0  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmp_dio2_n  n  n  top  top  sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=1.4  ad=0.174 as=0.174 pd=1.78  ps=1.78
xmn_mir2_n  p  n  bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4.0  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmp_mir2_n  p  n  top  top  sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=1.4  ad=0.174 as=0.174 pd=1.78  ps=1.78

xmn_dio3_n  n  n  bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4.0  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmp_dio3_n  n  n  top  top  sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=1.4  ad=0.174 as=0.174 pd=1.78  ps=1.78
xmn_mir3_n  p  n  bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4.0  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmp_mir3_n  p  n  top  top  sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=1.4  ad=0.174 as=0.174 pd=1.78  ps=1.78

* ------------------------------------------------------------------------
* Input node p
* ------------------------------------------------------------------------
xmn_inv_p   p  p  bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=1.6   l=1.5  ad=0.464 as=0.464 pd=3.78  ps=3.78
xmp_inv_p   p  p  top  top  sky130_fd_pr__pfet_01v8_lvt  w=4.3   l=0.8  ad=1.247 as=1.247 pd=9.18  ps=9.18

xmn_dio0_p  p  p  bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4.0  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmp_dio0_p  p  p  top  top  sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=1.4  ad=0.174 as=0.174 pd=1.78  ps=1.78
xmn_mir0_p  n  p  bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4.0  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmp_mir0_p  n  p  top  top  sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=1.4  ad=0.174 as=0.174 pd=1.78  ps=1.78

xmn_dio1_p  p  p  bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4.0  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmp_dio1_p  p  p  top  top  sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=1.4  ad=0.174 as=0.174 pd=1.78  ps=1.78
xmn_mir1_p  n  p  bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4.0  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmp_mir1_p  n  p  top  top  sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=1.4  ad=0.174 as=0.174 pd=1.78  ps=1.78

xmn_dio2_p  p  p  bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4.0  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmp_dio2_p  p  p  top  top  sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=1.4  ad=0.174 as=0.174 pd=1.78  ps=1.78
xmn_mir2_p  n  p  bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4.0  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmp_mir2_p  n  p  top  top  sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=1.4  ad=0.174 as=0.174 pd=1.78  ps=1.78

xmn_dio3_p  p  p  bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4.0  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmp_dio3_p  p  p  top  top  sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=1.4  ad=0.174 as=0.174 pd=1.78  ps=1.78
xmn_mir3_p  n  p  bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4.0  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmp_mir3_p  n  p  top  top  sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=1.4  ad=0.174 as=0.174 pd=1.78  ps=1.78

* ------------------------------------------------------------------------
* First gain stage, g1 = +A1 (n - p), g2 = -A1 (n - p)
* ------------------------------------------------------------------------
* 35 uA a branch, 145 uS; 12 um2 inputs for matching, L 3.1 for gain 50
xmn_1a_d   d1a  n    bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=4.0  l=3.1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmn_1a_o   g1   p    bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=4.0  l=3.1  ad=1.16  as=1.16  pd=8.58  ps=8.58
* load ratio puts g near the next stage's trip point
xmp_1a_d   d1a  d1a  top  top  sky130_fd_pr__pfet_01v8_lvt  w=9.0  l=1.7  ad=2.61  as=2.61  pd=18.58 ps=18.58
xmp_1a_o   g1   d1a  top  top  sky130_fd_pr__pfet_01v8_lvt  w=9.0  l=1.7  ad=2.61  as=2.61  pd=18.58 ps=18.58

xmn_1b_d   d1b  p    bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=4.0  l=3.1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmn_1b_o   g2   n    bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=4.0  l=3.1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmp_1b_d   d1b  d1b  top  top  sky130_fd_pr__pfet_01v8_lvt  w=9.0  l=1.7  ad=2.61  as=2.61  pd=18.58 ps=18.58
xmp_1b_o   g2   d1b  top  top  sky130_fd_pr__pfet_01v8_lvt  w=9.0  l=1.7  ad=2.61  as=2.61  pd=18.58 ps=18.58

* ------------------------------------------------------------------------
* Second gain stage, Miller stage
* ------------------------------------------------------------------------
* 34 uA a branch; gm 195 uS keeps the split pole above 200 MHz
xmn_2a_d   d2a  g1   bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=2.5  l=1.0  ad=0.725 as=0.725 pd=5.58  ps=5.58
xmn_2a_o   h1   g2   bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=2.5  l=1.0  ad=0.725 as=0.725 pd=5.58  ps=5.58
xmp_2a_d   d2a  d2a  top  top  sky130_fd_pr__pfet_01v8_lvt  w=7.0  l=1.0  ad=2.03  as=2.03  pd=14.58 ps=14.58
xmp_2a_o   h1   d2a  top  top  sky130_fd_pr__pfet_01v8_lvt  w=7.0  l=1.0  ad=2.03  as=2.03  pd=14.58 ps=14.58

xmn_2b_d   d2b  g2   bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=2.5  l=1.0  ad=0.725 as=0.725 pd=5.58  ps=5.58
xmn_2b_o   h2   g1   bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=2.5  l=1.0  ad=0.725 as=0.725 pd=5.58  ps=5.58
xmp_2b_d   d2b  d2b  top  top  sky130_fd_pr__pfet_01v8_lvt  w=7.0  l=1.0  ad=2.03  as=2.03  pd=14.58 ps=14.58
xmp_2b_o   h2   d2b  top  top  sky130_fd_pr__pfet_01v8_lvt  w=7.0  l=1.0  ad=2.03  as=2.03  pd=14.58 ps=14.58

* ------------------------------------------------------------------------
* Third gain stage, unbuffered outputs
* ------------------------------------------------------------------------
* Short channels set Ro near 30 kOhm, which isolates C2 from the input.
* voa is the output that falls when current enters n.
xmn_3a_d   d3a  h1   bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=0.9  l=0.18 ad=0.261 as=0.261 pd=2.38  ps=2.38
xmn_3a_o   vob  h2   bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=0.9  l=0.18 ad=0.261 as=0.261 pd=2.38  ps=2.38
xmp_3a_d   d3a  d3a  top  top  sky130_fd_pr__pfet_01v8_lvt  w=3.0  l=0.35 ad=0.87  as=0.87  pd=6.58  ps=6.58
xmp_3a_o   vob  d3a  top  top  sky130_fd_pr__pfet_01v8_lvt  w=3.0  l=0.35 ad=0.87  as=0.87  pd=6.58  ps=6.58

xmn_3b_d   d3b  h2   bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=0.9  l=0.18 ad=0.261 as=0.261 pd=2.38  ps=2.38
xmn_3b_o   voa  h1   bes  bes  sky130_fd_pr__nfet_01v8_lvt  w=0.9  l=0.18 ad=0.261 as=0.261 pd=2.38  ps=2.38
xmp_3b_d   d3b  d3b  top  top  sky130_fd_pr__pfet_01v8_lvt  w=3.0  l=0.35 ad=0.87  as=0.87  pd=6.58  ps=6.58
xmp_3b_o   voa  d3b  top  top  sky130_fd_pr__pfet_01v8_lvt  w=3.0  l=0.35 ad=0.87  as=0.87  pd=6.58  ps=6.58

.ends otra_core
