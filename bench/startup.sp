* rodotra bias start-up with EN following a 10 us supply ramp
* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* EN is tied to the ramping supply, so the reference must start without an
* EN edge. The reference current is read as the voltage on the degeneration
* resistor over the resistance of a copy of it, because the drawn reference
* has no device names to probe. The copy must keep the size of xrs in
* bias_ref.
.include circuit/otra.sp
.include circuit/mode_logic.sp
.include circuit/rodotra.sp
vdd    vdd   0  pwl(0 0 1u 0 11u {vdd})
vcm    cm    0  pwl(0 0 1u 0 11u {vdd/2})
rsp    cm    inp   100
rsn    cm    inn   100
ren    vdd   en    100
vtm1   tm1   0  0
vtm0   tm0   0  0
vref   vref  0  0.563
.param bp_level = 0
.param fc_code = 8
.include bench/mode_pins.sp
xdut   vdd 0 inp inn outp outn en tm1 tm0 vref bp fc3 fc2 fc1 fc0  rodotra
clp    outp  0  2p
cln    outn  0  2p
vrs    rs    0  0.1
xrs    rs    0  0  sky130_fd_pr__res_high_po  w=1  l=28.5
.save v(xdut.xbias.sr) i(vrs)

.control
set num_threads=1
tran 10n 40u 0 10n
let iref = v(xdut.xbias.sr)*abs(i(vrs))/0.1
meas tran iref_final avg iref from=36u to=40u
let iref_ua = 1e6*iref_final

* last time outside 5% of final, counted from the start of the ramp
let outside = abs(iref - iref_final) gt 0.05*abs(iref_final)
let bias_us = 1e6*(vecmax(time*outside) - 1u)
print bias_us iref_ua
.endc
.end
