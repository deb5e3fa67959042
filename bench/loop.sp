* rodotra filter loop gain, both OTRA outputs broken at once
* ------------------------------------------------------------------------
* OTRA with loop probes
* ------------------------------------------------------------------------
* This wrapper takes the place of circuit/otra.sp and joins the same three
* cells. A series voltage probe and a shunt current probe stand between
* each core output and the network, so the loop gain follows from
* Middlebrook's two injections. Both halves are driven together, in
* antiphase for the differential loop and in phase for the common mode.
.subckt otra vdd vss enb n p voa vob
xgate  vdd  vss  enb  top                 otra_gate
xcore  top  vss  n    p    voa_c  vob_c  g1  g2  h1  h2  otra_core
xcomp  g1   g2   h1   h2   vss            otra_comp
vza    voa  voa_c  dc 0 ac 0
vzb    vob  vob_c  dc 0 ac 0
iza    0    voa    dc 0 ac 0
izb    0    vob    dc 0 ac 0
.ends otra

.include circuit/mode_logic.sp
.include circuit/rodotra.sp

* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vsp    sp    0  {vdd/2}
vsn    sn    0  {vdd/2}
rsp    sp    inp   100
rsn    sn    inn   100
ven    en_s  0  {vdd}
ren    en_s  en    100
vtm1   tm1   0  0
vtm0   tm0   0  0
vref   vref  0  0.563
xdut   vdd 0 inp inn outp outn en tm1 tm0 vref  rodotra
clp    outp  0  2p
cln    outn  0  2p

.control
set num_threads=1

* ------------------------------------------------------------------------
* Differential loop
* ------------------------------------------------------------------------
alter @v.xdut.xotra.vza[acmag]=1
alter @v.xdut.xotra.vzb[acmag]=1
alter @v.xdut.xotra.vzb[acphase]=180
ac dec 40 1e3 1e9
let tv = -v(xdut.xotra.voa_c)/v(xdut.voa)

alter @v.xdut.xotra.vza[acmag]=0
alter @v.xdut.xotra.vzb[acmag]=0
alter @i.xdut.xotra.iza[acmag]=1
alter @i.xdut.xotra.izb[acmag]=1
alter @i.xdut.xotra.izb[acphase]=180
ac dec 40 1e3 1e9
let ti = i(v.xdut.xotra.vza)/(1 - i(v.xdut.xotra.vza))
let t_dm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag_dm = db(t_dm)
let ph_dm = 180/pi*cph(t_dm)
meas ac fc_hz when mag_dm=0 fall=last
meas ac phase_dm find ph_dm at=fc_hz
let pm_dm_deg = 180 + phase_dm
let fc_mhz = fc_hz/1e6

* ------------------------------------------------------------------------
* Common-mode loop
* ------------------------------------------------------------------------
alter @v.xdut.xotra.vza[acmag]=1
alter @v.xdut.xotra.vzb[acmag]=1
alter @v.xdut.xotra.vzb[acphase]=0
alter @i.xdut.xotra.iza[acmag]=0
alter @i.xdut.xotra.izb[acmag]=0
ac dec 40 1e3 1e9
let tv = -v(xdut.xotra.voa_c)/v(xdut.voa)

alter @v.xdut.xotra.vza[acmag]=0
alter @v.xdut.xotra.vzb[acmag]=0
alter @i.xdut.xotra.iza[acmag]=1
alter @i.xdut.xotra.izb[acmag]=1
alter @i.xdut.xotra.izb[acphase]=0
ac dec 40 1e3 1e9
let ti = i(v.xdut.xotra.vza)/(1 - i(v.xdut.xotra.vza))
let t_cm = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let mag_cm = db(t_cm)
meas ac cm_peak_db max mag_cm

* A common-mode loop whose gain stays below 1 has no crossing and counts
* as stable. Where it crosses, its margin joins the differential one.
let pm_dm_deg = ac2.pm_dm_deg
let fc_mhz = ac2.fc_mhz
let pm_deg = pm_dm_deg
if cm_peak_db ge 0
  let ph_cm = 180/pi*cph(t_cm)
  meas ac fc_cm_hz when mag_cm=0 fall=last
  meas ac phase_cm find ph_cm at=fc_cm_hz
  let pm_cm_deg = 180 + phase_cm
  let pm_deg = (pm_dm_deg + pm_cm_deg - abs(pm_dm_deg - pm_cm_deg))/2
  print pm_cm_deg
end
print pm_deg pm_dm_deg fc_mhz cm_peak_db
.endc
.end
