* ------------------------------------------------------------------------
* test_source.sp   VREF over replica resistor, mirrored test current
* ------------------------------------------------------------------------

* sense is the OTA's inverting input and vr the replica's top. The level
* above ties them, so that a loop bench can break the loop between them.
.subckt test_source vdd vss vref sense vr iout ibias en enb

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------
* diode for the 10 uA sink, W/L = 5 keeps VSG near 0.75 V
xmpb  pb    pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=2    ad=2.9    as=2.9    pd=20.58 ps=20.58

* series switch opens the sink path when disabled, wide for a small drop
xmsw  pb    en    ibias vss  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* tail, 1:20 copy of the diode, 0.6 uA sets the loop crossover near 2 MHz
xmpt  tail  pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.5  l=2    ad=0.145  as=0.145  pd=1.58  ps=1.58

* ------------------------------------------------------------------------
* OTA
* ------------------------------------------------------------------------
* wide pair in weak inversion leaves tail headroom at a 0.56 V input
xmi1  o1    vref  tail  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=2    ad=2.9    as=2.9    pd=20.58 ps=20.58
xmi2  oa    sense tail  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=2    ad=2.9    as=2.9    pd=20.58 ps=20.58

* long load for output resistance and offset at 0.3 uA a side
xmn1  o1    o1    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58
xmn2  oa    o1    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58

* 1.6 pF dominant pole
xcc   oa    vss   sky130_fd_pr__cap_mim_m3_1  w=28  l=28

* ------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------
* 0.2 V overdrive keeps oa low enough for the pair to stay saturated at ff_hot
xmnd  pg    oa    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=6.72 l=4    ad=1.9488 as=1.9488 pd=14.02 ps=14.02

* quarter copy sinks the cascode bias diode
xmnc  vcp   oa    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1.68 l=4    ad=0.4872 as=0.4872 pd=3.94  ps=3.94

* full-size diode, matched to the mirror below
xmpa  pg    pg    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=32   l=4    ad=9.28   as=9.28   pd=64.58 ps=64.58

* cascode bias diode, small W/L leaves the top pair about 0.45 V of VSD
xmpc  vcp   vcp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=6    ad=0.29   as=0.29   pd=2.58  ps=2.58

* ------------------------------------------------------------------------
* Replica and output mirror
* ------------------------------------------------------------------------
* matched pair, 128 um2 each; the low VDSAT keeps the copy within 2% up to
* an output of 1.2 V at a 1.62 V supply
xmpr  xr    pg    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=32   l=4    ad=9.28   as=9.28   pd=64.58 ps=64.58
xmpo  xo    pg    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=32   l=4    ad=9.28   as=9.28   pd=64.58 ps=64.58

* cascodes equalise the mirror VDS, short L for low VDSAT
xmprc vr    vcp   xr    vdd  sky130_fd_pr__pfet_01v8_lvt  w=32   l=1    ad=9.28   as=9.28   pd=64.58 ps=64.58
xmpoc iout  vcp   xo    vdd  sky130_fd_pr__pfet_01v8_lvt  w=32   l=1    ad=9.28   as=9.28   pd=64.58 ps=64.58

* replica of the filter R1, two of its units in series
xrr1  vr    rm    vss   res_unit
xrr2  rm    vss   vss   res_unit

* ------------------------------------------------------------------------
* Disable
* ------------------------------------------------------------------------
* minimum switches, each holds a gate node at its rail
xmen1 pb    en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xmen2 pg    en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xmen3 vcp   en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xmen4 oa    enb   vss   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* The cascode sources are pulled to ground because an off lvt stack still
* leaks about 2 nA into iout at ff_hot. The replica side gets the same device
* to keep the two branches alike.
xmen5 xo    enb   vss   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmen6 xr    enb   vss   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends test_source
