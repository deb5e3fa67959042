* ------------------------------------------------------------------------
* otra_core.sp   differential OTRA core, self-biased class AB
* ------------------------------------------------------------------------
.subckt otra_core top vss n p voa vob g1 g2 h1 h2

* ------------------------------------------------------------------------
* Input node n
* ------------------------------------------------------------------------
* Every device of the input stacks sits at the same trip point, so each
* stack carries its current with no tail source. Rin is set by the sum of
* the diode conductances less what the cross-connected mirrors cancel.

* wide inverter pair: 240 uS of the 315 uS diode conductance
* 29 and 59 um2, about three and four times the first area at the same
* W/L, since the pair led the OTRA offset. The PMOS is 7% wider than plain
* scaling gives, because its longer channel had raised Rin.
xmn_inv_n   n  n  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=5.6   l=5.25  ad=1.624  as=1.624  pd=11.78 ps=11.78
xmp_inv_n   n  n  top  top  sky130_fd_pr__pfet_01v8_lvt  w=18.4  l=3.2   ad=5.336  as=5.336  pd=37.38 ps=37.38

* class AB cells, diode at n, mirror into p
* 2 uA each; four cells cancel 24% of the diode conductance at p
* narrow and long to keep the capacitance on n low. The PMOS have twice
* their first area at the same W/L, since their Avt is twice the NMOS one.
xmn_dio0_n  n  n  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.6   l=5.6   ad=0.174  as=0.174  pd=1.78  ps=1.78
xmp_dio0_n  n  n  top  top  sky130_fd_pr__pfet_01v8_lvt  w=1.2   l=2.85  ad=0.348  as=0.348  pd=2.98  ps=2.98
xmn_mir0_n  p  n  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.6   l=5.6   ad=0.174  as=0.174  pd=1.78  ps=1.78
xmp_mir0_n  p  n  top  top  sky130_fd_pr__pfet_01v8_lvt  w=1.2   l=2.85  ad=0.348  as=0.348  pd=2.98  ps=2.98

xmn_dio1_n  n  n  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.6   l=5.6   ad=0.174  as=0.174  pd=1.78  ps=1.78
xmp_dio1_n  n  n  top  top  sky130_fd_pr__pfet_01v8_lvt  w=1.2   l=2.85  ad=0.348  as=0.348  pd=2.98  ps=2.98
xmn_mir1_n  p  n  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.6   l=5.6   ad=0.174  as=0.174  pd=1.78  ps=1.78
xmp_mir1_n  p  n  top  top  sky130_fd_pr__pfet_01v8_lvt  w=1.2   l=2.85  ad=0.348  as=0.348  pd=2.98  ps=2.98

xmn_dio2_n  n  n  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.6   l=5.6   ad=0.174  as=0.174  pd=1.78  ps=1.78
xmp_dio2_n  n  n  top  top  sky130_fd_pr__pfet_01v8_lvt  w=1.2   l=2.85  ad=0.348  as=0.348  pd=2.98  ps=2.98
xmn_mir2_n  p  n  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.6   l=5.6   ad=0.174  as=0.174  pd=1.78  ps=1.78
xmp_mir2_n  p  n  top  top  sky130_fd_pr__pfet_01v8_lvt  w=1.2   l=2.85  ad=0.348  as=0.348  pd=2.98  ps=2.98

xmn_dio3_n  n  n  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.6   l=5.6   ad=0.174  as=0.174  pd=1.78  ps=1.78
xmp_dio3_n  n  n  top  top  sky130_fd_pr__pfet_01v8_lvt  w=1.2   l=2.85  ad=0.348  as=0.348  pd=2.98  ps=2.98
xmn_mir3_n  p  n  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.6   l=5.6   ad=0.174  as=0.174  pd=1.78  ps=1.78
xmp_mir3_n  p  n  top  top  sky130_fd_pr__pfet_01v8_lvt  w=1.2   l=2.85  ad=0.348  as=0.348  pd=2.98  ps=2.98

* ------------------------------------------------------------------------
* Input node p
* ------------------------------------------------------------------------
* mirror image of input n, sized alike for matching
xmn_inv_p   p  p  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=5.6   l=5.25  ad=1.624  as=1.624  pd=11.78 ps=11.78
xmp_inv_p   p  p  top  top  sky130_fd_pr__pfet_01v8_lvt  w=18.4  l=3.2   ad=5.336  as=5.336  pd=37.38 ps=37.38

xmn_dio0_p  p  p  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.6   l=5.6   ad=0.174  as=0.174  pd=1.78  ps=1.78
xmp_dio0_p  p  p  top  top  sky130_fd_pr__pfet_01v8_lvt  w=1.2   l=2.85  ad=0.348  as=0.348  pd=2.98  ps=2.98
xmn_mir0_p  n  p  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.6   l=5.6   ad=0.174  as=0.174  pd=1.78  ps=1.78
xmp_mir0_p  n  p  top  top  sky130_fd_pr__pfet_01v8_lvt  w=1.2   l=2.85  ad=0.348  as=0.348  pd=2.98  ps=2.98

xmn_dio1_p  p  p  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.6   l=5.6   ad=0.174  as=0.174  pd=1.78  ps=1.78
xmp_dio1_p  p  p  top  top  sky130_fd_pr__pfet_01v8_lvt  w=1.2   l=2.85  ad=0.348  as=0.348  pd=2.98  ps=2.98
xmn_mir1_p  n  p  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.6   l=5.6   ad=0.174  as=0.174  pd=1.78  ps=1.78
xmp_mir1_p  n  p  top  top  sky130_fd_pr__pfet_01v8_lvt  w=1.2   l=2.85  ad=0.348  as=0.348  pd=2.98  ps=2.98

xmn_dio2_p  p  p  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.6   l=5.6   ad=0.174  as=0.174  pd=1.78  ps=1.78
xmp_dio2_p  p  p  top  top  sky130_fd_pr__pfet_01v8_lvt  w=1.2   l=2.85  ad=0.348  as=0.348  pd=2.98  ps=2.98
xmn_mir2_p  n  p  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.6   l=5.6   ad=0.174  as=0.174  pd=1.78  ps=1.78
xmp_mir2_p  n  p  top  top  sky130_fd_pr__pfet_01v8_lvt  w=1.2   l=2.85  ad=0.348  as=0.348  pd=2.98  ps=2.98

xmn_dio3_p  p  p  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.6   l=5.6   ad=0.174  as=0.174  pd=1.78  ps=1.78
xmp_dio3_p  p  p  top  top  sky130_fd_pr__pfet_01v8_lvt  w=1.2   l=2.85  ad=0.348  as=0.348  pd=2.98  ps=2.98
xmn_mir3_p  n  p  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.6   l=5.6   ad=0.174  as=0.174  pd=1.78  ps=1.78
xmp_mir3_p  n  p  top  top  sky130_fd_pr__pfet_01v8_lvt  w=1.2   l=2.85  ad=0.348  as=0.348  pd=2.98  ps=2.98

* ------------------------------------------------------------------------
* First gain stage, g1 = +A1 (n - p), g2 = -A1 (n - p)
* ------------------------------------------------------------------------
* 49 uA a branch, 212 uS; 29 um2 inputs for matching, long L for gain.
* W/L is 1.6 times the first, and the extra gm1 holds the crossover that
* the larger input nodes and loads pull down.
xmn_1a_d   d1a  n    vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=7.75  l=3.78  ad=2.2475 as=2.2475 pd=16.08 ps=16.08
xmn_1a_o   g1   p    vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=7.75  l=3.78  ad=2.2475 as=2.2475 pd=16.08 ps=16.08
* load ratio puts g near the next stage's trip point; 368 um2 each, six
* times the first area at 1.6 times its W/L. The loads' mismatch reaches
* the output at 14 times, and their 4.3 pF set the mirror pole near 8 MHz,
* which halves the loop gain above it and holds the margin at the slow
* corners.
xmp_1a_d   d1a  d1a  top  top  sky130_fd_pr__pfet_01v8_lvt  w=55.8  l=6.6   ad=16.182 as=16.182 pd=112.18 ps=112.18
xmp_1a_o   g1   d1a  top  top  sky130_fd_pr__pfet_01v8_lvt  w=55.8  l=6.6   ad=16.182 as=16.182 pd=112.18 ps=112.18

xmn_1b_d   d1b  p    vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=7.75  l=3.78  ad=2.2475 as=2.2475 pd=16.08 ps=16.08
xmn_1b_o   g2   n    vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=7.75  l=3.78  ad=2.2475 as=2.2475 pd=16.08 ps=16.08
xmp_1b_d   d1b  d1b  top  top  sky130_fd_pr__pfet_01v8_lvt  w=55.8  l=6.6   ad=16.182 as=16.182 pd=112.18 ps=112.18
xmp_1b_o   g2   d1b  top  top  sky130_fd_pr__pfet_01v8_lvt  w=55.8  l=6.6   ad=16.182 as=16.182 pd=112.18 ps=112.18

* ------------------------------------------------------------------------
* Second gain stage, Miller stage
* ------------------------------------------------------------------------
* 110 uA a branch, 620 uS. The split pole follows this gm, and it must
* stay above the crossover at ss_cold, where the core current is a quarter.
xmn_2a_d   d2a  g1   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=7.5   l=1.0   ad=2.175  as=2.175  pd=15.58 ps=15.58
xmn_2a_o   h1   g2   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=7.5   l=1.0   ad=2.175  as=2.175  pd=15.58 ps=15.58
xmp_2a_d   d2a  d2a  top  top  sky130_fd_pr__pfet_01v8_lvt  w=21.0  l=1.0   ad=6.09   as=6.09   pd=42.58 ps=42.58
xmp_2a_o   h1   d2a  top  top  sky130_fd_pr__pfet_01v8_lvt  w=21.0  l=1.0   ad=6.09   as=6.09   pd=42.58 ps=42.58

xmn_2b_d   d2b  g2   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=7.5   l=1.0   ad=2.175  as=2.175  pd=15.58 ps=15.58
xmn_2b_o   h2   g1   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=7.5   l=1.0   ad=2.175  as=2.175  pd=15.58 ps=15.58
xmp_2b_d   d2b  d2b  top  top  sky130_fd_pr__pfet_01v8_lvt  w=21.0  l=1.0   ad=6.09   as=6.09   pd=42.58 ps=42.58
xmp_2b_o   h2   d2b  top  top  sky130_fd_pr__pfet_01v8_lvt  w=21.0  l=1.0   ad=6.09   as=6.09   pd=42.58 ps=42.58

* ------------------------------------------------------------------------
* Third gain stage, unbuffered outputs
* ------------------------------------------------------------------------
* 87 uA a branch. Short channels set Ro near 26 kOhm, which isolates C2
* from the input.
* voa is the output that falls when current enters n.
xmn_3a_d   d3a  h1   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.8   l=0.23  ad=0.522  as=0.522  pd=4.18  ps=4.18
xmn_3a_o   vob  h2   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.8   l=0.23  ad=0.522  as=0.522  pd=4.18  ps=4.18
xmp_3a_d   d3a  d3a  top  top  sky130_fd_pr__pfet_01v8_lvt  w=6.0   l=0.45  ad=1.74   as=1.74   pd=12.58 ps=12.58
xmp_3a_o   vob  d3a  top  top  sky130_fd_pr__pfet_01v8_lvt  w=6.0   l=0.45  ad=1.74   as=1.74   pd=12.58 ps=12.58

xmn_3b_d   d3b  h2   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.8   l=0.23  ad=0.522  as=0.522  pd=4.18  ps=4.18
xmn_3b_o   voa  h1   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.8   l=0.23  ad=0.522  as=0.522  pd=4.18  ps=4.18
xmp_3b_d   d3b  d3b  top  top  sky130_fd_pr__pfet_01v8_lvt  w=6.0   l=0.45  ad=1.74   as=1.74   pd=12.58 ps=12.58
xmp_3b_o   voa  d3b  top  top  sky130_fd_pr__pfet_01v8_lvt  w=6.0   l=0.45  ad=1.74   as=1.74   pd=12.58 ps=12.58

.ends otra_core
