* rodotra differential output noise, 1 kHz to 2 MHz
* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
.include circuit/otra.sp
.include circuit/mode_logic.sp
.include circuit/rodotra.sp
.options sparse
vdd    vdd   0  {vdd}
vsp    sp    0  dc {vdd/2} ac 1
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
noise v(outp,outn) vsp dec 20 1k 2meg
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
let vn_uvrms = 1e6*onoise_total
print vn_uvrms
.endc
.end
