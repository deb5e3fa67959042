regulation loop and accuracy of test_source
* ------------------------------------------------------------------------
* source_loop.sp   test_source loop margin, accuracy and power-down
* ------------------------------------------------------------------------

.param vref = 0.563

* ------------------------------------------------------------------------
* Loop instance
* ------------------------------------------------------------------------
* The loop is broken between the block's own sense and vr ports and closed
* again through a Tian probe, so the DC point is that of the closed loop.
vsupo  vddo   0      {vdd}
vrefo  refo   0      {vref}
rrefo  refo   vrefino 10k
bsinko ibiaso 0      i = 10u * (1 - exp(-max(v(ibiaso), 0) / 0.05))
xopen  vddo   0  vrefino  osense  ovr  oout  ibiaso  vddo  0  test_source
vinj   osense ovr    dc 0  ac 1
iinj   0      osense dc 0  ac 0
rload  oout   vmid   4k
vmid   vmid   0      0.9

* ------------------------------------------------------------------------
* Accuracy instance
* ------------------------------------------------------------------------
* EN rises at 2 us. The output is held at 0.9 V, swept from 0.6 V to 1.2 V
* between 21 and 41 us, and EN falls again at 45 us.
vsupc  vddc   0      {vdd}
vrefc  refc   0      {vref}
rrefc  refc   vrefinc 10k
bsinkc ibiasc 0      i = 10u * (1 - exp(-max(v(ibiasc), 0) / 0.05))
ven    enx    0      pwl(0 0  2u 0  2.001u {vdd}  45u {vdd}  45.001u 0)
venb   enbx   0      pwl(0 {vdd}  2u {vdd}  2.001u 0  45u 0  45.001u {vdd})
ren    enx    en     100
renb   enbx   enb    100
xdut   vddc   0  vrefinc  vrc  vrc  iout  ibiasc  en  enb  test_source
vout   iout   0      pwl(0 0.9  20u 0.9  21u 0.6  41u 1.2  42u 0.9)

* ------------------------------------------------------------------------
* Replica resistance
* ------------------------------------------------------------------------
* Two units at exactly VREF give VREF/Rrep at this corner and temperature.
vrep   rtop   0      {vref}
xrep1  rtop   rmid   0  res_unit
xrep2  rmid   0      0  res_unit

.control
set num_threads=1

* ------------------------------------------------------------------------
* Accuracy and power-down
* ------------------------------------------------------------------------
tran 10n 55u 0 10n
let iinj_a  = i(vout)
let ideal_a = -i(vrep)
let error   = 100 * (iinj_a / ideal_a - 1)
meas tran iout_a  avg iinj_a  from=18u to=20u
meas tran ideal   avg ideal_a from=18u to=20u
meas tran idd_on  avg i(vsupc) from=18u to=20u
meas tran idd_off avg i(vsupc) from=50u to=55u
meas tran iout_off avg iinj_a from=50u to=55u
let window  = (time gt 21u) * (time lt 41u) * (v(iout) ge 0.6) * (v(iout) le 1.2)
let iout_ua   = iout_a * 1e6
let error_pct = 100 * (iout_a / ideal - 1)
let error_max_pct = vecmax(abs(error) * window)
let idd_ua    = (-idd_on - iout_a) * 1e6
let off_na    = abs(iout_off) * 1e9
let idle_na   = abs(idd_off) * 1e9
echo "iout_ua = $&iout_ua"
echo "error_pct = $&error_pct"
echo "error_max_pct = $&error_max_pct"
echo "idd_ua = $&idd_ua"
echo "off_na = $&off_na"
echo "idle_na = $&idle_na"

* ------------------------------------------------------------------------
* Loop gain
* ------------------------------------------------------------------------
* Voltage injection first, then current injection. A loop whose gain never
* crosses 0 dB leaves ugf_hz undefined and the run fails.
ac dec 20 10 1g
let tv = -v(ovr) / v(osense)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10 1g
let isr  = -i(vinj)
let ti   = -isr / (isr + 1)
let tl   = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tmag = db(tl)
let tph  = 180 / pi * cph(tl)
meas ac ugf_hz when tmag=0 fall=1
meas ac tph_ugf find tph when tmag=0 fall=1
let pm_deg      = 180 + tph_ugf
let dc_gain_db  = tmag[0]
echo "pm_deg = $&pm_deg"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
