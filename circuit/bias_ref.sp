* ------------------------------------------------------------------------
* bias_ref.sp   constant-gm current reference, three 10 uA sinks
* ------------------------------------------------------------------------
.subckt bias_ref vdd vss en enb ibuf1 ibuf2 isrc

* ------------------------------------------------------------------------
* Beta-multiplier core
* ------------------------------------------------------------------------
* PMOS mirror, 64 um2 each for matching and output resistance
xmp1  pg   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=4    ad=4.64  as=4.64  pd=32.58 ps=32.58
xmp2  ng   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=4    ad=4.64  as=4.64  pd=32.58 ps=32.58

* unit NMOS, W/L = 2 puts 10 uA near 0.2 V overdrive, 32 um2 for matching
xmn1  ng   ng   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58

* K = 4 as four unit copies
xmn2a pg   ng   sr   vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58
xmn2b pg   ng   sr   vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58
xmn2c pg   ng   sr   vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58
xmn2d pg   ng   sr   vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58

* degeneration, about 9.6 kOhm sets 10 uA at tt with K = 4
xrs   sr   vss  vss  sky130_fd_pr__res_high_po  w=1  l=28.5

* ------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------
* Weak pull-up with its gate on vcn, so it is fully on while the core is dead
* and nearly off (a few nA) once vcn has risen.
xmpe  pux  enb  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmps  sense vcn pux  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sensor follows the core NMOS gate, far stronger than the pull-up
xmns  sense ng   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58

* kick device, pulls pg into ng while sense is high
xmst  pg   sense ng   vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------
* Distribution
* ------------------------------------------------------------------------
* core PMOS copies, 10 uA reference and 2.5 uA cascode bias
xmp3  nd   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=4    ad=4.64  as=4.64  pd=32.58 ps=32.58
xmp4  vcn  pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58

* cascode bias diode, W/L = 1/8 puts vcn about 0.3 V above the cascode VGS
xmnb  vcn  vcn  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=4    ad=0.145 as=0.145 pd=1.58  ps=1.58

* low-voltage cascode reference, bottom L = 4 for matching, about 0.3 V VDS
xmndc nd   vcn  xd   vss  sky130_fd_pr__nfet_01v8_lvt  w=12   l=1    ad=3.48  as=3.48  pd=24.58 ps=24.58
xmnd  xd   nd   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=12   l=4    ad=3.48  as=3.48  pd=24.58 ps=24.58

* output sinks, copies of the reference pair
xmc1  ibuf1 vcn x1   vss  sky130_fd_pr__nfet_01v8_lvt  w=12   l=1    ad=3.48  as=3.48  pd=24.58 ps=24.58
xmo1  x1   nd   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=12   l=4    ad=3.48  as=3.48  pd=24.58 ps=24.58
xmc2  ibuf2 vcn x2   vss  sky130_fd_pr__nfet_01v8_lvt  w=12   l=1    ad=3.48  as=3.48  pd=24.58 ps=24.58
xmo2  x2   nd   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=12   l=4    ad=3.48  as=3.48  pd=24.58 ps=24.58
xmc3  isrc vcn  x3   vss  sky130_fd_pr__nfet_01v8_lvt  w=12   l=1    ad=3.48  as=3.48  pd=24.58 ps=24.58
xmo3  x3   nd   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=12   l=4    ad=3.48  as=3.48  pd=24.58 ps=24.58

* ------------------------------------------------------------------------
* Disable
* ------------------------------------------------------------------------
* minimum switches, each holds a gate node at its rail
xmen1 pg   en   vdd  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmen2 ng   enb  vss  vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmen3 nd   enb  vss  vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmen4 vcn  enb  vss  vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmen5 sense enb vss  vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
.ends bias_ref
