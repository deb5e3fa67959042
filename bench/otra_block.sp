* otra open loop rm, rin and ro, with its input stack overdrive
* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* The inductors close the loop at DC only, so the outputs sit at their
* self-biased level; from 1 Hz up the OTRA runs open loop.
.include circuit/otra.sp
vdd   vdd  0  {vdd}
venb  enb  0  0
x1    vdd  0  enb  n  p  voa  vob  otra
lfa   voa  n  1e9
lfb   vob  p  1e9
iinn  0    n    dc 0 ac 1
iinp  0    p    dc 0 ac 1 180
iout  0    voa  dc 0 ac 0
ioutb 0    vob  dc 0 ac 0

* ------------------------------------------------------------------------
* Threshold replicas
* ------------------------------------------------------------------------
* Copies of the input inverter pair whose terminals follow the core's
* through unity-gain sources, so their threshold is read at the core's
* operating point without loading it. Device numbers change once the core
* is extracted, so the core's own devices are not probed.
ern_g  rn_g  0  n      0  1
erp_s  rp_s  0  x1.top 0  1
xrn    rn_g  rn_g  0     0     sky130_fd_pr__nfet_01v8_lvt  w=5.6  l=5.25 ad=1.624 as=1.624 pd=11.78 ps=11.78
xrp    rn_g  rn_g  rp_s  rp_s  sky130_fd_pr__pfet_01v8_lvt  w=18.4 l=3.2  ad=5.336 as=5.336 pd=37.38 ps=37.38

.control
set num_threads=1

* ------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------
op

* overdrive of the input inverter stack, the lowest of the core's stacks
let vgsn = v(n)
let vsgp = v(x1.top) - v(n)
let vthn = @m.xrn.msky130_fd_pr__nfet_01v8_lvt[vth]
let vthp = abs(@m.xrp.msky130_fd_pr__pfet_01v8_lvt[vth])
let overdrive_v = vgsn + vsgp - vthn - vthp
print overdrive_v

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
* Cancellation by the cross-connected cells
* ------------------------------------------------------------------------
* The cells of one input subtract from the other input's conductance for a
* differential signal and add to it for the common mode, so the share that
* they cancel is (Rdm - Rcm)/(Rdm + Rcm).
alter iinp acphase=0
ac dec 20 100 1e9
let rcm = mag(v(n))
meas ac rcm_ohm find rcm at=1e5
let cancel_pct = 100*(ac1.rin_ohm - rcm_ohm)/(ac1.rin_ohm + rcm_ohm)
print cancel_pct

* ------------------------------------------------------------------------
* Output resistance
* ------------------------------------------------------------------------
* Antiphase output currents give the differential Ro of one half. A single
* current would also see the far lower common-mode resistance of the third
* stage's diode load.
alter iinn acmag=0
alter iinp acmag=0
alter iout acmag=1
alter ioutb acmag=1
alter ioutb acphase=180
ac dec 20 100 1e9
let ro = mag(v(voa))
meas ac ro_ohm find ro at=1e6
let ro_kohm = ro_ohm/1e3
print ro_kohm
.endc
.end
