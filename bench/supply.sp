* rodotra supply current, enabled, normal mode
* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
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
tran 10n 5u 0 10n
meas tran idd_a avg i(vdd) from=4u to=5u
let idd_ma = -1000*idd_a
print idd_ma
.endc
.end
