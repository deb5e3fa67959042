* ------------------------------------------------------------------------
* cap_array.sp   switched MIM array of one filter capacitor
* ------------------------------------------------------------------------
.subckt cap_array top bot seg3 seg3b seg2 seg2b seg1 seg1b seg0 seg0b band bandb vdd vss

* ------------------------------------------------------------------------
* Units
* ------------------------------------------------------------------------
* 90.8 fF units, 21 of them at the default code. Fourteen fixed units set
* a span of 29:14 over the codes, which the load on x of the drawn array
* and the OTRA's own shift compress to about 1.85:1, and a top step of 1/14
* that they bring under 6%. Fifteen left the range short at tt once the
* array was drawn. Top plates face x and bottom plates face the low-impedance
* node. An open segment leaves its bottom node floating, so it loads x
* only through that node's own wiring and junctions in series with its
* units. As drawn, each group of segment 3 holds about 20 fF of wiring, a
* quarter of it to x, and 4 fF of drain junction.
* fixed part, 14 units
xcf0   top  bot  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcf1   top  bot  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcf2   top  bot  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcf3   top  bot  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcf4   top  bot  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcf5   top  bot  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcf6   top  bot  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcf7   top  bot  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcf8   top  bot  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcf9   top  bot  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcf10  top  bot  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcf11  top  bot  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcf12  top  bot  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcf13  top  bot  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55

* segment 0, 1 unit
xcs0_0 top  b0   sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55

* segment 1, 2 units, in two groups
xcs1a_0 top  b1a  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcs1b_0 top  b1b  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55

* segment 2, 4 units, in two groups
xcs2a_0 top  b2a  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcs2a_1 top  b2a  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcs2b_0 top  b2b  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcs2b_1 top  b2b  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55

* segment 3, 8 units, in two groups
xcs3a_0 top  b3a  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcs3a_1 top  b3a  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcs3a_2 top  b3a  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcs3a_3 top  b3a  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcs3b_0 top  b3b  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcs3b_1 top  b3b  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcs3b_2 top  b3b  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55
xcs3b_3 top  b3b  sky130_fd_pr__cap_mim_m3_1  w=6.55 l=6.55

* band-pass unit, connected in band-pass mode only; 7.7 um square, about
* 1.38 units
xcb_0  top  bb   sky130_fd_pr__cap_mim_m3_1  w=7.7  l=7.7

* ------------------------------------------------------------------------
* Segment switches
* ------------------------------------------------------------------------
* Widths follow the segment, so every segment sees the same Ron*C. The
* MSB pair gives about 1.9 kOhm at ss_cold. The fixed 14 units carry the
* loop's high-frequency path alone, so Ron does not reach the crossover.
* Halving every segment's total width took load off x but let the top step
* pass 6% at ss_cold, because that load is what narrows the step at code 15.
*
* Segments 1 to 3 are switched in two groups, each with its own gate of
* half the width, so a group keeps the segment's Ron*C. Each half of the
* drawn array holds one group beside its gates; one gate pair would need a
* long wire under the other arrays' plates to reach the far group.
*
* Every switch is drawn as two fingers around one drain on the group's
* node, with the sources on bot at both ends. That halves the drain
* junction an open group leaves on x at code 15, which the top of the trim
* range needs at ff_hot.
xsn0  b0  seg0   bot  vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  ad=0.145 as=0.29  pd=1.58  ps=3.16
xsp0  b0  seg0b  bot  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  ad=0.29  as=0.58  pd=2.58  ps=5.16
xsn1a b1a seg1   bot  vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  ad=0.145 as=0.29  pd=1.58  ps=3.16
xsp1a b1a seg1b  bot  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  ad=0.29  as=0.58  pd=2.58  ps=5.16
xsn1b b1b seg1   bot  vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  ad=0.145 as=0.29  pd=1.58  ps=3.16
xsp1b b1b seg1b  bot  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  ad=0.29  as=0.58  pd=2.58  ps=5.16
xsn2a b2a seg2   bot  vss  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  ad=0.29  as=0.58  pd=2.58  ps=5.16
xsp2a b2a seg2b  bot  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.35  ad=0.58  as=1.16  pd=4.58  ps=9.16
xsn2b b2b seg2   bot  vss  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  ad=0.29  as=0.58  pd=2.58  ps=5.16
xsp2b b2b seg2b  bot  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.35  ad=0.58  as=1.16  pd=4.58  ps=9.16
xsn3a b3a seg3   bot  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=0.58  as=1.16  pd=4.58  ps=9.16
xsp3a b3a seg3b  bot  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35  ad=1.16  as=2.32  pd=8.58  ps=17.16
xsn3b b3b seg3   bot  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=0.58  as=1.16  pd=4.58  ps=9.16
xsp3b b3b seg3b  bot  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35  ad=1.16  as=2.32  pd=8.58  ps=17.16

* The low-pass -3 dB point lies 4 to 5% below the network's natural
* frequency, through Q below 0.707 and the OTRA's own shift, while the
* band-pass centre lies at it. The band-pass unit lowers that centre by
* about 6%, to the low-pass cutoff at tt (1.91 MHz), which puts it at
* 1.44 MHz at ss_hot and 2.61 MHz at ff_cold, in the middle of its 1.4 to
* 2.7 MHz window. Its gate is the one-unit switch,
* 1/0.15 and 2/0.35: its Ron*C is 1.38 times the segments', far from the
* band, and open in low-pass mode it adds the least load on x.
xsnb  bb  band   bot  vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  ad=0.145 as=0.29  pd=1.58  ps=3.16
xspb  bb  bandb  bot  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  ad=0.29  as=0.58  pd=2.58  ps=5.16
.ends cap_array
