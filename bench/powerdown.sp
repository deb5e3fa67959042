* rodotra supply current with EN low
* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* The second run leaves both TM pins at mid supply through 100 kOhm, as a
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
vref   vref  0  0.563
xdut   vdd 0 inp inn outp outn en tm1 tm0 vref  rodotra
clp    outp  0  2p
cln    outn  0  2p

.control
set num_threads=1
tran 20n 20u 0 20n
meas tran idd_low_a avg i(vdd) from=19u to=20u
let idd_tm_low_ua = -1e6*idd_low_a

alter vtm1 dc={vdd/2}
alter vtm0 dc={vdd/2}
tran 20n 20u 0 20n
meas tran idd_mid_a avg i(vdd) from=19u to=20u
let idd_tm_mid_ua = -1e6*idd_mid_a

let idd_tm_low_ua = tran1.idd_tm_low_ua
meas tran tm_mid_v avg v(tm1) from=19u to=20u
let idd_ua = (idd_tm_low_ua + idd_tm_mid_ua + abs(idd_tm_low_ua - idd_tm_mid_ua))/2
print idd_tm_low_ua idd_tm_mid_ua idd_ua
.endc
.end
