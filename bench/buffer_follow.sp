* out_buffer as a unity-gain follower with 2 pF

* ------------------------------------------------------------------------
* buffer_follow.sp   follower error, bandwidth, input capacitance, current
* ------------------------------------------------------------------------

.param enable = 1

* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
vdd    vdd   0     {vdd}
ven    ens   0     {vdd*enable}
venb   enbs  0     {vdd*(1-enable)}
ren    ens   en    100
renb   enbs  enb   100

* The reference powers down with the buffer, so the sink follows enable.
isink  ibias 0     {10u*enable}

vsrc   src   0     dc {vdd/2} ac 1
rsrc   src   inp   100
cload  out   0     2p

x1     vdd 0 inp out out ibias en enb  out_buffer

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------
.control
set num_threads=1

* follower error, 0.35 V to vdd - 0.35 V
op
let vtop = v(vdd) - 0.35
let vmid = v(vdd)/2
let vlow = v(vdd)/2 - 0.3
set mid = "$&vmid"
set level = "$&vlow"
dc vsrc 0.35 $&vtop 0.005
let error = v(out) - v(inp)
let err_mv = 1e3*vecmax(abs(error))
echo "err_mv = $&err_mv"

* closed-loop bandwidth and input capacitance at mid-supply
ac dec 50 1k 1g
let gain = mag(v(out)/v(inp))
let gain_ref = gain[0]
let gain_3db = gain_ref/sqrt(2)
meas ac bw when gain=gain_3db fall=1
let bw_mhz = bw/1e6
echo "bw_mhz = $&bw_mhz"
let iin = (v(src) - v(inp))/100
let cin = imag(iin/v(inp))/(2*pi*frequency)
meas ac cin_2m find cin at=2e6
let cin_ff = cin_2m*1e15
echo "cin_ff = $&cin_ff"

* worst input capacitance at 2 MHz over the swing of x, vdd/2 +- 0.3 V
* Plots change with each analysis, so the running worst is kept in
* shell variables, and ngspice's control language needs gt, not >.
set cin_worst = 0
set cin_level = 0
repeat 25
  alter vsrc dc = $level
  ac lin 1 2e6 2e6
  let cin_here = real(imag((v(src) - v(inp))/100/v(inp))/(2*pi*frequency))
  if cin_here gt $cin_worst
    set cin_worst = "$&cin_here"
    set cin_level = "$level"
  end
  let next = $level + 0.025
  set level = "$&next"
end
alter vsrc dc = $mid
let cin_worst_ff = 1e15*$cin_worst
let cin_worst_v = $cin_level
echo "cin_worst_ff = $&cin_worst_ff"
echo "cin_worst_v = $&cin_worst_v"

* enabled supply current
tran 10n 6u
meas tran idd avg i(vdd) from=4u to=6u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"

* disabled supply current
alterparam enable = 0
reset
tran 10n 6u
meas tran ioff avg i(vdd) from=4u to=6u
let off_na = -ioff*1e9
echo "off_na = $&off_na"
.endc
.end
