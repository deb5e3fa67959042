* otra open loop rm, rin and ro, with its device operating point
* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* The inductors close the loop at DC only, so the outputs sit at their
* self-biased level; from 1 Hz up the OTRA runs open loop.
.include circuit/otra.sp
vdd   vdd  0  {vdd}
ven   en   0  {vdd}
venb  enb  0  0
x1    vdd  0  en  enb  n  p  voa  vob  otra
lfa   voa  n  1e9
lfb   vob  p  1e9
iinn  0    n    dc 0 ac 1
iinp  0    p    dc 0 ac 1 180
iout  0    voa  dc 0 ac 0

.control
set num_threads=1

* ------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------
op

* overdrive of the input inverter stack, the lowest of the core's stacks
let vgsn = @m.x1.xcore.xmn_inv_n.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vthn = @m.x1.xcore.xmn_inv_n.msky130_fd_pr__nfet_01v8_lvt[vth]
let vsgp = @m.x1.xcore.xmp_inv_n.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vthp = abs(@m.x1.xcore.xmp_inv_n.msky130_fd_pr__pfet_01v8_lvt[vth])
let overdrive_v = abs(vgsn) + abs(vsgp) - vthn - vthp
print overdrive_v

* share of the diode conductance that the cross-connected mirrors cancel
let g_inv = @m.x1.xcore.xmn_inv_n.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.x1.xcore.xmp_inv_n.msky130_fd_pr__pfet_01v8_lvt[gm]
let g_mir = @m.x1.xcore.xmn_mir0_p.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.x1.xcore.xmp_mir0_p.msky130_fd_pr__pfet_01v8_lvt[gm]
let g_dio = @m.x1.xcore.xmn_dio0_n.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.x1.xcore.xmp_dio0_n.msky130_fd_pr__pfet_01v8_lvt[gm]
let cancel_pct = 100*4*g_mir/(g_inv + 4*g_dio)
print cancel_pct

* ------------------------------------------------------------------------
* Transresistance and input resistance, antiphase input currents
* ------------------------------------------------------------------------
ac dec 20 100 1e9
let rm = mag(v(voa))
let rin = mag(v(n))
meas ac rm_ohm find rm at=1e3
let rm3 = rm_ohm/sqrt(2)
meas ac f3_hz when rm=rm3 fall=1
meas ac rin_ohm find rin at=1e5
let rm_mohm = rm_ohm/1e6
let rin_kohm = rin_ohm/1e3
let rmf_thz = rm_ohm*f3_hz/1e12
print rm_mohm rin_kohm rmf_thz

* ------------------------------------------------------------------------
* Output resistance
* ------------------------------------------------------------------------
alter iinn acmag=0
alter iinp acmag=0
alter iout acmag=1
ac dec 20 100 1e9
let ro = mag(v(voa))
meas ac ro_ohm find ro at=1e6
let ro_kohm = ro_ohm/1e3
print ro_kohm
.endc
.end
