* rodotra test injection against the offset reading
* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* TM = 01 from 0 to 10 us, then TM = 10 to 25 us; inputs at mid supply
.include circuit/otra.sp
.include circuit/mode_logic.sp
.include circuit/rodotra.sp
vdd    vdd   0  {vdd}
vsp    sp    0  {vdd/2}
vsn    sn    0  {vdd/2}
rsp    sp    inp   100
rsn    sn    inn   100
ven    en_s  0  {vdd}
ren    en_s  en    100
vtm1   tm1_s 0  pwl(0 0 10u 0 10.001u {vdd})
vtm0   tm0_s 0  pwl(0 {vdd} 10u {vdd} 10.001u 0)
rtm1   tm1_s tm1   100
rtm0   tm0_s tm0   100
vref   vref_s 0  0.563
rref   vref_s vref  100
.param bp_level = 0
.param fc_code = 8
.include bench/mode_pins.sp
xdut   vdd 0 inp inn outp outn en tm1 tm0 vref bp fc3 fc2 fc1 fc0  rodotra
clp    outp  0  2p
cln    outn  0  2p

.control
set num_threads=1
tran 5n 25u 0 5n
let vod = v(outp) - v(outn)
meas tran offset_v avg vod from=8u to=10u
meas tran inject_v avg vod from=23u to=25u
meas tran vref_v avg v(vref) from=23u to=25u

* R1 and the replica are both two filter units, so R1/Rrep = 1
let expected_v = vref_v
let error_pct = 100*(-(inject_v - offset_v)/expected_v - 1)
let otra_offset_mv = 1000*offset_v
print error_pct otra_offset_mv
.endc
.end
