* rodotra band-pass response, BP = 1
* ------------------------------------------------------------------------
* Filter under test
* ------------------------------------------------------------------------
.include circuit/otra.sp
.include circuit/mode_logic.sp
.include circuit/rodotra.sp
vdd    vdd   0  {vdd}
vsp    sp    0  dc {vdd/2} ac 0.5
vsn    sn    0  dc {vdd/2} ac 0.5 180
rsp    sp    inp   100
rsn    sn    inn   100
ven    en_s  0  {vdd}
ren    en_s  en    100
vtm1   tm1   0  0
vtm0   tm0   0  0
vref   vref  0  0.563
.param bp_level = 1
.param fc_code = 8
.include bench/mode_pins.sp
xdut   vdd 0 inp inn outp outn en tm1 tm0 vref bp fc3 fc2 fc1 fc0  rodotra
clp    outp  0  2p
cln    outn  0  2p

.control
set num_threads=1
ac dec 50 1e3 1e8
let h = db(mag((v(outp) - v(outn))/(v(inp) - v(inn))))
wrdata bandpass_response.txt h

* centre as the geometric mean of the points 3 dB below the peak
meas ac peak_db max h
let edge_db = peak_db - 3
meas ac low_hz when h=edge_db rise=1
meas ac high_hz when h=edge_db fall=1
let centre_hz = sqrt(low_hz*high_hz)
meas ac centre_gain_db find h at=centre_hz
meas ac gain_1k_db find h at=1e3
let centre_mhz = centre_hz/1e6
let band_q = centre_hz/(high_hz - low_hz)
print centre_mhz centre_gain_db gain_1k_db band_q peak_db
.endc
.end
