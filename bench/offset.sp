* rodotra output offset, normal mode then both test modes
* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* Normal mode to 5 us, TM = 01 to 15 us, TM = 10 to 30 us. One sample
* gives the buffers' offset (normal mode), the OTRA's offset at VOA - VOB
* (TM = 01) and the injection error with that sample's offsets.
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
vtm1   tm1_s 0  pwl(0 0 15u 0 15.001u {vdd})
vtm0   tm0_s 0  pwl(0 0 5u 0 5.001u {vdd} 15u {vdd} 15.001u 0)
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
tran 5n 30u 0 5n
let vod = v(outp) - v(outn)
meas tran normal_v avg vod from=4u to=5u
meas tran test_v   avg vod from=13u to=15u
meas tran inject_v avg vod from=28u to=30u
meas tran vref_v   avg v(vref) from=28u to=30u
let vos_mv = 1000*normal_v
let otra_vos_mv = 1000*test_v

* R1 and the replica are both two filter units, so R1/Rrep = 1
let inject_error_pct = 100*(-(inject_v - test_v)/vref_v - 1)
print vos_mv otra_vos_mv inject_error_pct
.endc
.end
