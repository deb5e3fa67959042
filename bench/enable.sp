* rodotra settling from EN rising, supply steady
* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* A 100 mV differential DC input is applied, so that a slow OTRA or
* buffer start shows in the outputs as well as in their difference.
.include circuit/otra.sp
.include circuit/mode_logic.sp
.include circuit/rodotra.sp
vdd    vdd   0  {vdd}
vsp    sp    0  {vdd/2 + 0.05}
vsn    sn    0  {vdd/2 - 0.05}
rsp    sp    inp   100
rsn    sn    inn   100
ven    en_s  0  pwl(0 0 1u 0 1.001u {vdd})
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
tran 5n 40u 0 5n
let vod = v(outp) - v(outn)
let voa = v(xdut.voa)
let vob = v(xdut.vob)
meas tran vod_end  avg vod      from=38u to=40u
meas tran outp_end avg v(outp)  from=38u to=40u
meas tran outn_end avg v(outn)  from=38u to=40u
meas tran voa_end  avg voa      from=38u to=40u
meas tran vob_end  avg vob      from=38u to=40u
let vid = v(inp) - v(inn)
meas tran vid_end  avg vid      from=38u to=40u

* last time any of the five leaves its 5 mV band, counted from EN rising
let outside = (abs(vod - vod_end) gt 5m) + (abs(v(outp) - outp_end) gt 5m)
let outside = outside + (abs(v(outn) - outn_end) gt 5m)
let outside = outside + (abs(voa - voa_end) gt 5m) + (abs(vob - vob_end) gt 5m)
let late = time*(outside gt 0)
let settle_us = 1e6*(vecmax(late) - 1u)
let final_error_mv = 1000*(vod_end - vid_end)
print settle_us final_error_mv
.endc
.end
