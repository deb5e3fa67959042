* ------------------------------------------------------------------------
* otra_gate.sp   OTRA core header, footer and rail decoupling
* ------------------------------------------------------------------------
.subckt otra_gate vdd vss en enb top bes

* ------------------------------------------------------------------------
* Header and footer
* ------------------------------------------------------------------------
* Standard threshold for low leakage; the gates see the full supply.
* 120 um header drops about 15 mV at 0.6 mA, which the core's trip
* point takes directly from its overdrive.
xmp_hdr0  top  enb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=20  l=0.15  ad=5.8  as=5.8  pd=40.58 ps=40.58
xmp_hdr1  top  enb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=20  l=0.15  ad=5.8  as=5.8  pd=40.58 ps=40.58
xmp_hdr2  top  enb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=20  l=0.15  ad=5.8  as=5.8  pd=40.58 ps=40.58
xmp_hdr3  top  enb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=20  l=0.15  ad=5.8  as=5.8  pd=40.58 ps=40.58
xmp_hdr4  top  enb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=20  l=0.15  ad=5.8  as=5.8  pd=40.58 ps=40.58
xmp_hdr5  top  enb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=20  l=0.15  ad=5.8  as=5.8  pd=40.58 ps=40.58

* 40 um footer, 10 mV at 0.6 mA
xmn_ftr0  bes  en   vss  vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  ad=5.8  as=5.8  pd=40.58 ps=40.58
xmn_ftr1  bes  en   vss  vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  ad=5.8  as=5.8  pd=40.58 ps=40.58

* ------------------------------------------------------------------------
* Rail decoupling
* ------------------------------------------------------------------------
* 200 um2 of gate, about 1.6 pF from top to bes
xmn_dec0  bes  top  bes  vss  sky130_fd_pr__nfet_01v8  w=20  l=5  ad=5.8  as=5.8  pd=40.58 ps=40.58
xmn_dec1  bes  top  bes  vss  sky130_fd_pr__nfet_01v8  w=20  l=5  ad=5.8  as=5.8  pd=40.58 ps=40.58
.ends otra_gate
