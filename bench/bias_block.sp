bias_ref start-up, enable and output compliance
* ------------------------------------------------------------------------
* bias_block.sp   bias_ref start-up, enable and output compliance
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------
* EN rides on the ramping supply up to 40 us, then is pulled low for 10 us
* and released again with a 1 ns edge while the supply is steady.
vsup   vdd    0      pwl(0 0  1u 0  11u {vdd})
ven    enx    vdd    pwl(0 0  40u 0  40.001u {-vdd}  50u {-vdd}  50.001u 0)
venb   enbx   0      pwl(0 0  40u 0  40.001u {vdd}   50u {vdd}   50.001u 0)
ren    enx    en     100
renb   enbx   enb    100

* ------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------
xdut   vdd  0  en  enb  ibuf1  ibuf2  isrc  bias_ref

* ------------------------------------------------------------------------
* Consumer loads
* ------------------------------------------------------------------------
* vm3 is 0 V until 70 us, then offsets isrc from its diode to sweep the pin
* from below 0.5 V to above VDD - 0.3 V at a constant load current.
vm1    l1     ibuf1  0
vm2    l2     ibuf2  0
vm3    l3     isrc   pwl(0 0  70u 0  72u 0.65  100u -0.9)
xld1   l1  l1  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58
xld2   l2  l2  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58
xld3   l3  l3  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
tran 10n 100u 0 10n

let iload = i(vm3)
let idd   = -i(vsup)
let npts  = vector(length(time))
let vtop  = v(vdd)[length(time) - 1]

* ------------------------------------------------------------------------
* Ramp start-up
* ------------------------------------------------------------------------
* The final value is the mean from 38 to 40 us. A reference below 1 uA is
* dead and is reported as 999 us, so a tiny tolerance band cannot pass.
meas tran ramp_final avg iload from=38u to=40u
let ramp_out = (abs(iload - ramp_final) gt 0.05 * abs(ramp_final)) * (time lt 40u)
let bias_us  = time[vecmax(ramp_out * npts)] * 1e6 - 1
if abs(ramp_final) lt 1u
  let bias_us = 999
end
let iref_ua = ramp_final * 1e6
echo "bias_us = $&bias_us"
echo "iref_ua = $&iref_ua"

* ------------------------------------------------------------------------
* Power-down and enable
* ------------------------------------------------------------------------
meas tran idle_a avg idd from=45u to=50u
meas tran en_final avg iload from=68u to=70u
meas tran run_a avg idd from=68u to=70u
let en_out = (abs(iload - en_final) gt 0.05 * abs(en_final)) * (time lt 70u)
let enable_us = time[vecmax(en_out * npts)] * 1e6 - 50
if abs(en_final) lt 1u
  let enable_us = 999
end
let off_na = idle_a * 1e9
let idd_ua = run_a * 1e6
echo "off_na = $&off_na"
echo "enable_us = $&enable_us"
echo "idd_ua = $&idd_ua"

* ------------------------------------------------------------------------
* Output compliance
* ------------------------------------------------------------------------
let window   = (time gt 72u) * (v(isrc) ge 0.5) * (v(isrc) le vtop - 0.3)
let hold_pct = vecmax(abs(iload - en_final) * window) / en_final * 100
echo "hold_pct = $&hold_pct"
.endc
.end
