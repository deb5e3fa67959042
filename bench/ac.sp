* rodotra differential response, transistors against passives alone
* ------------------------------------------------------------------------
* Filter under test
* ------------------------------------------------------------------------
.include circuit/otra.sp
.include circuit/mode_logic.sp
.include circuit/rodotra.sp
.param vcm_offset = 0
vdd    vdd   0  {vdd}
vsp    sp    0  dc {vdd/2 + vcm_offset} ac 0.5
vsn    sn    0  dc {vdd/2 + vcm_offset} ac 0.5 180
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

* ------------------------------------------------------------------------
* Passives alone
* ------------------------------------------------------------------------
* The filter network of the same corner and code, the 100 Ohm source and
* 100 fF on x, around an ideal OTRA: its inputs are held at mid supply by a
* high-gain amplifier, so only the network sets the cutoff. A segment is
* connected while its FC bit is 0.
vqs3   qs3   0  {vdd*(1 - floor(fc_code/8))}
vqs2   qs2   0  {vdd*(1 - floor(fc_code/4) + 2*floor(fc_code/8))}
vqs1   qs1   0  {vdd*(1 - floor(fc_code/2) + 2*floor(fc_code/4))}
vqs0   qs0   0  {vdd*(1 - fc_code + 2*floor(fc_code/2))}
eqs3   qs3b  0  vdd  qs3  1
eqs2   qs2b  0  vdd  qs2  1
eqs1   qs1b  0  vdd  qs1  1
eqs0   qs0b  0  vdd  qs0  1
vqp    qsp   0  dc {vdd/2 + vcm_offset} ac 0.5
vqn    qsn   0  dc {vdd/2 + vcm_offset} ac 0.5 180
rqp    qsp   qip   100
rqn    qsn   qin   100
xqnet  qip qin qxp qxn qn qp qoa qob qs3 qs3b qs2 qs2b qs1 qs1b qs0 qs0b
+      0 vdd vdd 0  rc_network
cqxp   qxp   0  100f
cqxn   qxn   0  100f
eqa    qoa   0  qcm  qn  1e6
eqb    qob   0  qcm  qp  1e6
vqcm   qcm   0  {vdd/2}

.control
set num_threads=1
ac dec 50 100 1e8

* ------------------------------------------------------------------------
* Transistors
* ------------------------------------------------------------------------
let h = db(mag((v(outp) - v(outn))/(v(inp) - v(inn))))
wrdata ac_response.txt h
meas ac dc_gain_db find h at=100
let h3 = dc_gain_db - 3
meas ac f3db_hz when h=h3 fall=1
meas ac hmax_db max h
let peaking_db = hmax_db - dc_gain_db
meas ac stop_db max h from=1e7 to=1e8
let rejection_min_db = dc_gain_db - stop_db
let f3db_mhz = f3db_hz/1e6

* ------------------------------------------------------------------------
* Passives alone
* ------------------------------------------------------------------------
let q = db(mag((v(qxp) - v(qxn))/(v(qip) - v(qin))))
meas ac q0_db find q at=100
let q3 = q0_db - 3
meas ac passive_hz when q=q3 fall=1
let passive_f3db_mhz = passive_hz/1e6
let otra_shift_pct = 100*(f3db_hz/passive_hz - 1)

print f3db_mhz peaking_db rejection_min_db passive_f3db_mhz otra_shift_pct
.endc
.end
