* ------------------------------------------------------------------------
* otra_gate.sp   OTRA core header and rail decoupling
* ------------------------------------------------------------------------
.subckt otra_gate vdd vss enb top

* ------------------------------------------------------------------------
* Header
* ------------------------------------------------------------------------
* The core's NMOS sit on vss with the substrate as body, so there is no
* footer and the header alone cuts the core with EN low. High threshold,
* since a standard 120 um header leaks 1.8 uA at ff_hot. 120 um drops about
* 35 mV at the core's 1 mA, which the trip point takes from the overdrive.
xmp_hdr0  top  enb  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=20  l=0.15  ad=5.8  as=5.8  pd=40.58 ps=40.58
xmp_hdr1  top  enb  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=20  l=0.15  ad=5.8  as=5.8  pd=40.58 ps=40.58
xmp_hdr2  top  enb  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=20  l=0.15  ad=5.8  as=5.8  pd=40.58 ps=40.58
xmp_hdr3  top  enb  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=20  l=0.15  ad=5.8  as=5.8  pd=40.58 ps=40.58
xmp_hdr4  top  enb  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=20  l=0.15  ad=5.8  as=5.8  pd=40.58 ps=40.58
xmp_hdr5  top  enb  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=20  l=0.15  ad=5.8  as=5.8  pd=40.58 ps=40.58

* ------------------------------------------------------------------------
* Rail decoupling
* ------------------------------------------------------------------------
* 200 um2 of gate, about 1.6 pF from top to vss
xmn_dec0  vss  top  vss  vss  sky130_fd_pr__nfet_01v8  w=20  l=5  ad=5.8  as=5.8  pd=40.58 ps=40.58
xmn_dec1  vss  top  vss  vss  sky130_fd_pr__nfet_01v8  w=20  l=5  ad=5.8  as=5.8  pd=40.58 ps=40.58
.ends otra_gate
