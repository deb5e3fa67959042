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
* corners. The output side mirrors 91.4% of the diode current; the
* common-mode load below carries the rest.
xmp_1a_d   d1a  d1a  top  top  sky130_fd_pr__pfet_01v8_lvt  w=55.8  l=6.6   ad=16.182 as=16.182 pd=112.18 ps=112.18
xmp_1a_o   g1   d1a  top  top  sky130_fd_pr__pfet_01v8_lvt  w=51.0  l=6.6   ad=14.79  as=14.79  pd=102.58 ps=102.58

xmn_1b_d   d1b  p    vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=7.75  l=3.78  ad=2.2475 as=2.2475 pd=16.08 ps=16.08
xmn_1b_o   g2   n    vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=7.75  l=3.78  ad=2.2475 as=2.2475 pd=16.08 ps=16.08
xmp_1b_d   d1b  d1b  top  top  sky130_fd_pr__pfet_01v8_lvt  w=55.8  l=6.6   ad=16.182 as=16.182 pd=112.18 ps=112.18
xmp_1b_o   g2   d1b  top  top  sky130_fd_pr__pfet_01v8_lvt  w=51.0  l=6.6   ad=14.79  as=14.79  pd=102.58 ps=102.58

* common-mode load of g1, g2
* Diode and cross-coupled partner at each output, a scaled copy of the
* load at half its L. The pair sets the common mode of g at the diode
* level of the load, as matched devices would, while the partner cancels
* 70% of the diode's conductance for the differential signal. 5% of the
* load's W/L, so the pair adds about 4% to the first stage's noise power.
xmp_1a_c   g1   g1   top  top  sky130_fd_pr__pfet_01v8_lvt  w=1.4   l=3.3   ad=0.406  as=0.406  pd=3.38  ps=3.38
xmp_1a_x   g1   g2   top  top  sky130_fd_pr__pfet_01v8_lvt  w=0.98  l=3.3   ad=0.2842 as=0.2842 pd=2.54  ps=2.54
xmp_1b_c   g2   g2   top  top  sky130_fd_pr__pfet_01v8_lvt  w=1.4   l=3.3   ad=0.406  as=0.406  pd=3.38  ps=3.38
xmp_1b_x   g2   g1   top  top  sky130_fd_pr__pfet_01v8_lvt  w=0.98  l=3.3   ad=0.2842 as=0.2842 pd=2.54  ps=2.54

* ------------------------------------------------------------------------
* Second gain stage, Miller stage
* ------------------------------------------------------------------------
* 110 uA a branch, 620 uS. The split pole follows this gm, and it must
* stay above the crossover at ss_cold, where the core current is a quarter.
xmn_2a_d   d2a  g1   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=7.5   l=1.0   ad=2.175  as=2.175  pd=15.58 ps=15.58
xmn_2a_o   h1   g2   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=7.5   l=1.0   ad=2.175  as=2.175  pd=15.58 ps=15.58
xmp_2a_d   d2a  d2a  top  top  sky130_fd_pr__pfet_01v8_lvt  w=21.0  l=1.0   ad=6.09   as=6.09   pd=42.58 ps=42.58
xmp_2a_o   h1   d2a  top  top  sky130_fd_pr__pfet_01v8_lvt  w=17.4  l=1.0   ad=5.046  as=5.046  pd=35.38 ps=35.38

xmn_2b_d   d2b  g2   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=7.5   l=1.0   ad=2.175  as=2.175  pd=15.58 ps=15.58
xmn_2b_o   h2   g1   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=7.5   l=1.0   ad=2.175  as=2.175  pd=15.58 ps=15.58
xmp_2b_d   d2b  d2b  top  top  sky130_fd_pr__pfet_01v8_lvt  w=21.0  l=1.0   ad=6.09   as=6.09   pd=42.58 ps=42.58
xmp_2b_o   h2   d2b  top  top  sky130_fd_pr__pfet_01v8_lvt  w=17.4  l=1.0   ad=5.046  as=5.046  pd=35.38 ps=35.38

* common-mode load of h1, h2
* 10% of the load's W/L at its own L; h drives the short third stage,
* whose current follows h steeply, so it needs the stiffer pair
xmp_2a_c   h1   h1   top  top  sky130_fd_pr__pfet_01v8_lvt  w=2.1   l=1.0   ad=0.609  as=0.609  pd=4.78  ps=4.78
xmp_2a_x   h1   h2   top  top  sky130_fd_pr__pfet_01v8_lvt  w=1.47  l=1.0   ad=0.4263 as=0.4263 pd=3.52  ps=3.52
xmp_2b_c   h2   h2   top  top  sky130_fd_pr__pfet_01v8_lvt  w=2.1   l=1.0   ad=0.609  as=0.609  pd=4.78  ps=4.78
xmp_2b_x   h2   h1   top  top  sky130_fd_pr__pfet_01v8_lvt  w=1.47  l=1.0   ad=0.4263 as=0.4263 pd=3.52  ps=3.52

* ------------------------------------------------------------------------
* Third gain stage, unbuffered outputs
* ------------------------------------------------------------------------
* 87 uA a branch. Short channels set Ro near 26 kOhm, which isolates C2
* from the input.
* voa is the output that falls when current enters n.
xmn_3a_d   d3a  h1   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.8   l=0.23  ad=0.522  as=0.522  pd=4.18  ps=4.18
xmn_3a_o   vob  h2   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.8   l=0.23  ad=0.522  as=0.522  pd=4.18  ps=4.18
xmp_3a_d   d3a  d3a  top  top  sky130_fd_pr__pfet_01v8_lvt  w=6.0   l=0.45  ad=1.74   as=1.74   pd=12.58 ps=12.58
xmp_3a_o   vob  d3a  top  top  sky130_fd_pr__pfet_01v8_lvt  w=4.2   l=0.45  ad=1.218  as=1.218  pd=8.98  ps=8.98

xmn_3b_d   d3b  h2   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.8   l=0.23  ad=0.522  as=0.522  pd=4.18  ps=4.18
xmn_3b_o   voa  h1   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.8   l=0.23  ad=0.522  as=0.522  pd=4.18  ps=4.18
xmp_3b_d   d3b  d3b  top  top  sky130_fd_pr__pfet_01v8_lvt  w=6.0   l=0.45  ad=1.74   as=1.74   pd=12.58 ps=12.58
xmp_3b_o   voa  d3b  top  top  sky130_fd_pr__pfet_01v8_lvt  w=4.2   l=0.45  ad=1.218  as=1.218  pd=8.98  ps=8.98

* common-mode load of voa, vob
* 15% of the load each. The partner cancels the whole diode conductance,
* so the differential Ro stays that of the stage, while the common mode
* sees both devices as diodes.
xmp_3a_c   vob  vob  top  top  sky130_fd_pr__pfet_01v8_lvt  w=0.9   l=0.45  ad=0.261  as=0.261  pd=2.38  ps=2.38
xmp_3a_x   vob  voa  top  top  sky130_fd_pr__pfet_01v8_lvt  w=0.9   l=0.45  ad=0.261  as=0.261  pd=2.38  ps=2.38
xmp_3b_c   voa  voa  top  top  sky130_fd_pr__pfet_01v8_lvt  w=0.9   l=0.45  ad=0.261  as=0.261  pd=2.38  ps=2.38
xmp_3b_x   voa  vob  top  top  sky130_fd_pr__pfet_01v8_lvt  w=0.9   l=0.45  ad=0.261  as=0.261  pd=2.38  ps=2.38

.ends otra_core
