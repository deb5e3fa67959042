* extracted out_buffer as a unity-gain follower with 2 pF

* ------------------------------------------------------------------------
* out_buffer_follow.sp   follower error, bandwidth and input capacitance
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
vdd    vdd   0     {vdd}
ven    en    0     {vdd}
venb   enb   0     0
isink  ibias 0     10u

vsrc   src   0     dc {vdd/2} ac 1
rsrc   src   inp   100
cload  out   0     2p

* out and inn are separate ports, tied here as in the filter
x1     vdd 0 inp out out ibias en enb  out_buffer

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------
.control
set num_threads=1

* follower error, 0.35 V to vdd - 0.35 V
op
let vtop = v(vdd) - 0.35
let vlow = v(vdd)/2 - 0.3
set level = "$&vlow"
dc vsrc 0.35 $&vtop 0.005
let error = v(out) - v(inp)
let err_mv = 1e3*vecmax(abs(error))
echo "err_mv = $&err_mv"

* closed-loop bandwidth at mid-supply
ac dec 50 1k 1g
let gain = mag(v(out)/v(inp))
let gain_3db = gain[0]/sqrt(2)
meas ac bw when gain=gain_3db fall=1
let bw_mhz = bw/1e6
echo "bw_mhz = $&bw_mhz"

* worst input capacitance at 2 MHz, vdd/2 - 0.3 V to vdd/2 + 0.3 V
* Plots change with each analysis, so the running worst is kept in
* shell variables, and ngspice's control language needs gt, not >.
set cin_worst = 0
repeat 25
  alter vsrc dc = $level
  ac lin 1 2e6 2e6
  let cin_here = real(imag((v(src) - v(inp))/100/v(inp))/(2*pi*frequency))
  if cin_here gt $cin_worst
    set cin_worst = "$&cin_here"
  end
  let next = $level + 0.025
  set level = "$&next"
end
let cin_worst_ff = 1e15*$cin_worst
echo "cin_worst_ff = $&cin_worst_ff"
.endc
.end
