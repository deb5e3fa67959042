* rodotra supply current with EN low
* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* The second run leaves TM, BP and FC at mid supply through 100 kOhm, as a
* floating pin may sit; the figure is the worse of the two runs.
.include circuit/otra.sp
.include circuit/mode_logic.sp
.include circuit/rodotra.sp
.param tm_level=0
vdd    vdd   0  {vdd}
vsp    sp    0  {vdd/2}
vsn    sn    0  {vdd/2}
rsp    sp    inp   100
rsn    sn    inn   100
ven    en_s  0  0
ren    en_s  en    100
vtm1   tm1_s 0  0
vtm0   tm0_s 0  0
rtm1   tm1_s tm1   100k
rtm0   tm0_s tm0   100k
vbp    bp_s  0  0
vfc3   fc3_s 0  0
vfc2   fc2_s 0  0
vfc1   fc1_s 0  0
vfc0   fc0_s 0  0
rbp    bp_s  bp    100k
rfc3   fc3_s fc3   100k
rfc2   fc2_s fc2   100k
rfc1   fc1_s fc1   100k
rfc0   fc0_s fc0   100k
vref   vref  0  0.563
xdut   vdd 0 inp inn outp outn en tm1 tm0 vref bp fc3 fc2 fc1 fc0  rodotra
clp    outp  0  2p
cln    outn  0  2p

.control
set num_threads=1
tran 20n 20u 0 20n
meas tran idd_low_a avg i(vdd) from=19u to=20u
let idd_tm_low_ua = -1e6*idd_low_a

alter vtm1 dc={vdd/2}
alter vtm0 dc={vdd/2}
alter vbp dc={vdd/2}
alter vfc3 dc={vdd/2}
alter vfc2 dc={vdd/2}
alter vfc1 dc={vdd/2}
alter vfc0 dc={vdd/2}
tran 20n 20u 0 20n
meas tran idd_mid_a avg i(vdd) from=19u to=20u
let idd_tm_mid_ua = -1e6*idd_mid_a

let idd_tm_low_ua = tran1.idd_tm_low_ua
meas tran tm_mid_v avg v(tm1) from=19u to=20u
let idd_ua = (idd_tm_low_ua + idd_tm_mid_ua + abs(idd_tm_low_ua - idd_tm_mid_ua))/2
print idd_tm_low_ua idd_tm_mid_ua idd_ua
.endc
.end
