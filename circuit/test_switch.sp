* ------------------------------------------------------------------------
* test_switch.sp   test-mode transmission gates and VCM divider
* ------------------------------------------------------------------------
.subckt test_switch vdd vss inp inn xp xn voa vob binp binn isrc n shunt shuntb sel selb inj injb

* ------------------------------------------------------------------------
* Mid-supply divider
* ------------------------------------------------------------------------
* Both ends are switched so that VCM stays at VDD/2 while the divider is on
* and no current flows in the normal and power-down modes.
* standard Vt is enough with a source at a rail, and 4/0.15 matches the
* nfet's Ron so that VCM is not pulled off centre
xm9   dtop  shuntb  vdd   vdd  sky130_fd_pr__pfet_01v8      w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
* 1/0.15 gives about 1 kOhm, small against the 87 kOhm halves
xm10  dbot  shunt   vss   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* three 29 kOhm resistors a side, about 87 kOhm, set 10 uA at 1.8 V
xr1   dtop  d1    vss        sky130_fd_pr__res_high_po    w=1    l=88.5
xr2   d1    d2    vss        sky130_fd_pr__res_high_po    w=1    l=88.5
xr3   d2    vcm   vss        sky130_fd_pr__res_high_po    w=1    l=88.5
xr4   vcm   d3    vss        sky130_fd_pr__res_high_po    w=1    l=88.5
xr5   d3    d4    vss        sky130_fd_pr__res_high_po    w=1    l=88.5
xr6   d4    dbot  vss        sky130_fd_pr__res_high_po    w=1    l=88.5

* ------------------------------------------------------------------------
* Input shunts
* ------------------------------------------------------------------------
* 8/0.15 and 16/0.35 hold Ron to 1.6 kOhm at ss_cold. The pin side has no
* capacitance budget.
xm1   inp   shunt   vcm   vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.15  ad=2.32  as=2.32  pd=16.58 ps=16.58
xm2   inp   shuntb  vcm   vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=0.35  ad=4.64  as=4.64  pd=32.58 ps=32.58
xm3   inn   shunt   vcm   vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.15  ad=2.32  as=2.32  pd=16.58 ps=16.58
xm4   inn   shuntb  vcm   vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=0.35  ad=4.64  as=4.64  pd=32.58 ps=32.58

* ------------------------------------------------------------------------
* Buffer input select
* ------------------------------------------------------------------------
* X side: 4.5/0.15 and 4.5/0.35 is the least gate area found for 5 kOhm at
* ss_cold. The on gate is the main load this block puts on the X node.
xm11  xp    selb  binp  vss  sky130_fd_pr__nfet_01v8_lvt  w=4.5  l=0.15  ad=1.305 as=1.305 pd=9.58  ps=9.58
xm12  xp    sel   binp  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4.5  l=0.35  ad=1.305 as=1.305 pd=9.58  ps=9.58
xm13  xn    selb  binn  vss  sky130_fd_pr__nfet_01v8_lvt  w=4.5  l=0.15  ad=1.305 as=1.305 pd=9.58  ps=9.58
xm14  xn    sel   binn  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4.5  l=0.35  ad=1.305 as=1.305 pd=9.58  ps=9.58

* OTRA side: pfet-heavy 3/6 for 5 kOhm, because its off junctions on binp
* reach the X node through the closed X-side gate and the nfet's cost more
xm15  voa   sel   binp  vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58
xm16  voa   selb  binp  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6    l=0.35  ad=1.74  as=1.74  pd=12.58 ps=12.58
xm17  vob   sel   binn  vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58
xm18  vob   selb  binn  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6    l=0.35  ad=1.74  as=1.74  pd=12.58 ps=12.58

* ------------------------------------------------------------------------
* Current injection
* ------------------------------------------------------------------------
* 4/0.15 and 6/0.35 keep the 10 uA drop under 50 mV at ss_cold
xm19  isrc  inj   n     vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xm20  isrc  injb  n     vdd  sky130_fd_pr__pfet_01v8_lvt  w=6    l=0.35  ad=1.74  as=1.74  pd=12.58 ps=12.58

.ends test_switch
