* rodotra differential step response
* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* 100 mV differential step with 1 ns edges at 2 us, common mode VDD/2
.include circuit/otra.sp
.include circuit/mode_logic.sp
.include circuit/rodotra.sp
vdd    vdd   0  {vdd}
vsp    sp    0  pwl(0 {vdd/2} 2u {vdd/2} 2.001u {vdd/2+0.05})
vsn    sn    0  pwl(0 {vdd/2} 2u {vdd/2} 2.001u {vdd/2-0.05})
rsp    sp    inp   100
rsn    sn    inn   100
ven    en_s  0  {vdd}
ren    en_s  en    100
vtm1   tm1   0  0
vtm0   tm0   0  0
vref   vref  0  0.563
.param bp_level = 0
.param fc_code = 8
.include bench/mode_pins.sp
xdut   vdd 0 inp inn outp outn en tm1 tm0 vref bp fc3 fc2 fc1 fc0  rodotra
clp    outp  0  2p
cln    outn  0  2p

.control
set num_threads=1
tran 1n 6u 0 1n
let vod = v(outp) - v(outn)
wrdata step_response.txt vod
meas tran initial_v avg vod from=1.5u to=2u
meas tran final_v avg vod from=5.5u to=6u
meas tran peak_v max vod from=2u to=6u
let overshoot_pct = 100*(peak_v - final_v)/(final_v - initial_v)
let step_mv = 1000*(final_v - initial_v)
print overshoot_pct step_mv
.endc
.end
