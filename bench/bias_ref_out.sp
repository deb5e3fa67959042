* bias_ref output currents, block alone
* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* The supply ramps up with EN high, as in the filter, and each sink feeds
* a diode-connected PMOS load like its consumer's. The currents are read
* once the reference has settled.
vsup   vdd    0      pwl(0 0  1u 0  11u {vdd})
ven    en     vdd    0
venb   enb    0      0
xdut   vdd  0  en  enb  ibuf1  ibuf2  isrc  bias_ref

vm1    l1     ibuf1  0
vm2    l2     ibuf2  0
vm3    l3     isrc   0
xld1   l1  l1  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58
xld2   l2  l2  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58
xld3   l3  l3  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

* ------------------------------------------------------------------------
* Output currents
* ------------------------------------------------------------------------
tran 10n 40u 0 10n
meas tran i1 avg i(vm1) from=38u to=40u
meas tran i2 avg i(vm2) from=38u to=40u
meas tran i3 avg i(vm3) from=38u to=40u
let ibuf1_ua = i1*1e6
let ibuf2_ua = i2*1e6
let isrc_ua  = i3*1e6
echo "ibuf1_ua = $&ibuf1_ua"
echo "ibuf2_ua = $&ibuf2_ua"
echo "isrc_ua = $&isrc_ua"
.endc
.end
