* rc network passive-only cutoff around an ideal OTRA
* ------------------------------------------------------------------------
* Network under test
* ------------------------------------------------------------------------
* 100 Ohm sources and a high-gain amplifier for each OTRA half, which holds
* n and p at mid supply and drives voa and vob, so only the network sets the
* cutoff. x carries no added load: the extraction holds its own. A segment
* is connected while its FC bit is 0, and sel is low (low-pass mode).
.param fc_code = 8
vdd    vdd   0  {vdd}
vs3    s3    0  {vdd*(1 - floor(fc_code/8))}
vs2    s2    0  {vdd*(1 - floor(fc_code/4) + 2*floor(fc_code/8))}
vs1    s1    0  {vdd*(1 - floor(fc_code/2) + 2*floor(fc_code/4))}
vs0    s0    0  {vdd*(1 - fc_code + 2*floor(fc_code/2))}
es3    s3b   0  vdd  s3  1
es2    s2b   0  vdd  s2  1
es1    s1b   0  vdd  s1  1
es0    s0b   0  vdd  s0  1
vsel   sel   0  0
vselb  selb  0  {vdd}
vsp    sp    0  dc {vdd/2} ac 0.5
vsn    sn    0  dc {vdd/2} ac 0.5 180
rsp    sp    inp  100
rsn    sn    inn  100
vcm    cm    0  {vdd/2}
ea     voa   0  cm  n  1e6
eb     vob   0  cm  p  1e6
xdut   inp inn xp xn n p voa vob s3 s3b s2 s2b s1 s1b s0 s0b sel selb vdd 0  rc_network

.control
set num_threads=1
ac dec 100 1e5 1e8

* ------------------------------------------------------------------------
* Differential cutoff
* ------------------------------------------------------------------------
let h = db(mag((v(xp) - v(xn))/(v(inp) - v(inn))))
meas ac h0_db find h at=1e5
let h3 = h0_db - 3
meas ac passive_hz when h=h3 fall=1
let passive_f3db_mhz = passive_hz/1e6

* ------------------------------------------------------------------------
* Each half alone
* ------------------------------------------------------------------------
let hp = db(mag(v(xp)/v(inp)))
let hn = db(mag(v(xn)/v(inn)))
meas ac hp0_db find hp at=1e5
meas ac hn0_db find hn at=1e5
let hp3 = hp0_db - 3
let hn3 = hn0_db - 3
meas ac half_p_hz when hp=hp3 fall=1
meas ac half_n_hz when hn=hn3 fall=1
let half_mismatch_pct = 100*abs(half_p_hz - half_n_hz)/passive_hz

print passive_f3db_mhz half_mismatch_pct
.endc
.end
