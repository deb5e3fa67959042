* rodotra output leakage with EN low
* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* Another driver holds both outputs, as on a shared bus, first low and
* then high. The figure is the largest current that either output takes.
.include circuit/otra.sp
.include circuit/mode_logic.sp
.include circuit/rodotra.sp
vdd    vdd   0  {vdd}
vsp    sp    0  {vdd/2}
vsn    sn    0  {vdd/2}
rsp    sp    inp   100
rsn    sn    inn   100
ven    en_s  0  0
ren    en_s  en    100
vtm1   tm1   0  0
vtm0   tm0   0  0
vref   vref  0  0.563
.param bp_level = 0
.param fc_code = 8
.include bench/mode_pins.sp
xdut   vdd 0 inp inn outp outn en tm1 tm0 vref bp fc3 fc2 fc1 fc0  rodotra
vfp    fp    0  pwl(0 0.2 10u 0.2 10.1u {vdd-0.2})
vfn    fn    0  pwl(0 0.2 10u 0.2 10.1u {vdd-0.2})
rfp    fp    outp  100
rfn    fn    outn  100

.control
set num_threads=1
tran 20n 20u 0 20n
meas tran ip_low  avg i(vfp) from=9u  to=10u
meas tran in_low  avg i(vfn) from=9u  to=10u
meas tran ip_high avg i(vfp) from=19u to=20u
meas tran in_high avg i(vfn) from=19u to=20u
let low_a  = (abs(ip_low) + abs(in_low) + abs(abs(ip_low) - abs(in_low)))/2
let high_a = (abs(ip_high) + abs(in_high) + abs(abs(ip_high) - abs(in_high)))/2
let worst_a = (low_a + high_a + abs(low_a - high_a))/2
let leak_na = 1e9*worst_a
print leak_na
.endc
.end
