* rodotra production test readings, one part
* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* Power-down to 20 us with TM, BP and FC at mid supply through 100 kOhm, as
* a floating pin may sit. EN rises at 20 us into normal mode at the default
* code (BP = 0, FC = 1000), TM = 01 from 30 us and TM = 10 from 40 us. The
* pins stay behind 100 kOhm throughout because each loads one NAND2 input,
* so every code settles in nanoseconds.
.include circuit/otra.sp
.include circuit/mode_logic.sp
.include circuit/rodotra.sp
vdd    vdd    0  {vdd}
vsp    sp     0  {vdd/2}
vsn    sn     0  {vdd/2}
rsp    sp     inp   100
rsn    sn     inn   100
ven    en_s   0  pwl(0 0 20u 0 20.001u {vdd})
ren    en_s   en    100
vtm1   tm1_s  0  pwl(0 {vdd/2} 20u {vdd/2} 20.001u 0 40u 0 40.001u {vdd})
vtm0   tm0_s  0  pwl(0 {vdd/2} 20u {vdd/2} 20.001u 0 30u 0 30.001u {vdd} 40u {vdd} 40.001u 0)
rtm1   tm1_s  tm1   100k
rtm0   tm0_s  tm0   100k
vbp    bp_s   0  pwl(0 {vdd/2} 20u {vdd/2} 20.001u 0)
vfc3   fc3_s  0  pwl(0 {vdd/2} 20u {vdd/2} 20.001u {vdd})
vfc2   fc2_s  0  pwl(0 {vdd/2} 20u {vdd/2} 20.001u 0)
vfc1   fc1_s  0  pwl(0 {vdd/2} 20u {vdd/2} 20.001u 0)
vfc0   fc0_s  0  pwl(0 {vdd/2} 20u {vdd/2} 20.001u 0)
rbp    bp_s   bp    100k
rfc3   fc3_s  fc3   100k
rfc2   fc2_s  fc2   100k
rfc1   fc1_s  fc1   100k
rfc0   fc0_s  fc0   100k
vref   vref_s 0  0.563
rref   vref_s vref  100
xdut   vdd 0 inp inn outp outn en tm1 tm0 vref bp fc3 fc2 fc1 fc0  rodotra
clp    outp   0  2p
cln    outn   0  2p

.control
set num_threads=1
tran 5n 55u 0 5n
let vod = v(outp) - v(outn)

* ------------------------------------------------------------------------
* Readings
* ------------------------------------------------------------------------
meas tran powerdown_a avg i(vdd)  from=19u to=20u
meas tran enabled_a   avg i(vdd)  from=29u to=30u
meas tran normal_v    avg vod     from=29u to=30u
meas tran tm01_v      avg vod     from=38u to=40u
meas tran tm10_v      avg vod     from=53u to=55u
meas tran vref_v      avg v(vref) from=53u to=55u

let idd_powerdown_ua = -1e6*powerdown_a
let idd_enabled_ma   = -1e3*enabled_a
let vod_normal_mv    = 1e3*normal_v
let vod_tm01_mv      = 1e3*tm01_v
let vod_tm10_mv      = 1e3*tm10_v
print idd_powerdown_ua idd_enabled_ma vod_normal_mv vod_tm01_mv vod_tm10_mv vref_v
.endc
.end
