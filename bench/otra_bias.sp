* otra core current and input bias, DC feedback through R1
* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* Each output returns to its own input through 53 kOhm, as R1 does in the
* filter, so the core sits at the operating point that it has in use.
.include circuit/otra.sp
vdd   vdd  0  {vdd}
venb  enb  0  0
x1    vdd  0  enb  n  p  voa  vob  otra
r1a   voa  n  53k
r1b   vob  p  53k

.control
set num_threads=1
tran 10n 3u 0 10n
meas tran idd_a  avg i(vdd) from=2u to=3u
meas tran vin_v  avg v(n)   from=2u to=3u
meas tran vsup_v avg v(vdd) from=2u to=3u
let core_ua = -1e6*idd_a
let margin_low = vin_v - 0.6
let margin_high = vsup_v - 0.6 - vin_v
let vin_margin_v = (margin_low + margin_high - abs(margin_low - margin_high))/2
echo "core_ua = $&core_ua"
echo "vin_margin_v = $&vin_margin_v"
.endc
.end
