* rodotra from power-up, 200 kHz and 10 MHz tones together
* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* VDD ramps over 10 us, EN rises at 12 us, and both tones run from the
* start, 50 mV differential each, on a common mode that follows VDD/2
* shifted by vcm_offset.
* The output amplitudes are taken by correlation over 20 to 30 us, which holds
* whole periods of both tones.
.include circuit/otra.sp
.include circuit/mode_logic.sp
.include circuit/rodotra.sp
.param vcm_offset = 0
vdd    vdd   0  pwl(0 0 10u {vdd})
vcm    cm    0  pwl(0 0 10u {vdd/2 + vcm_offset})
vlp    cm    tlp   sin(0 12.5m 200k)
vhp    tlp   sp    sin(0 12.5m 10meg)
vln    cm    tln   sin(0 -12.5m 200k)
vhn    tln   sn    sin(0 -12.5m 10meg)
rsp    sp    inp   100
rsn    sn    inn   100
ven    en_s  0  pwl(0 0 12u 0 12.001u {vdd})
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
tran 2n 30u 0 2n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)

* in-phase and quadrature products of each tone
let s_low  = vod*sin(2*pi*200e3*time)
let c_low  = vod*cos(2*pi*200e3*time)
let s_high = vod*sin(2*pi*10e6*time)
let c_high = vod*cos(2*pi*10e6*time)
let si_low  = vid*sin(2*pi*200e3*time)
let ci_low  = vid*cos(2*pi*200e3*time)
let si_high = vid*sin(2*pi*10e6*time)
let ci_high = vid*cos(2*pi*10e6*time)
meas tran is_low   integ s_low   from=20u to=30u
meas tran ic_low   integ c_low   from=20u to=30u
meas tran is_high  integ s_high  from=20u to=30u
meas tran ic_high  integ c_high  from=20u to=30u
meas tran isi_low  integ si_low  from=20u to=30u
meas tran ici_low  integ ci_low  from=20u to=30u
meas tran isi_high integ si_high from=20u to=30u
meas tran ici_high integ ci_high from=20u to=30u

let out_low_mv   = 1000*2/10u*sqrt(is_low^2 + ic_low^2)
let out_high_mv  = 1000*2/10u*sqrt(is_high^2 + ic_high^2)
let in_low_mv    = 1000*2/10u*sqrt(isi_low^2 + ici_low^2)
let in_high_mv   = 1000*2/10u*sqrt(isi_high^2 + ici_high^2)
let rejection_db = 20*log10(out_low_mv/out_high_mv)
let passband_db  = 20*log10(out_low_mv/in_low_mv)
print out_low_mv out_high_mv rejection_db passband_db
.endc
.end
