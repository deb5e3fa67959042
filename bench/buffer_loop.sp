* out_buffer loop gain at unity gain with 2 pF

* ------------------------------------------------------------------------
* buffer_loop.sp   out_buffer loop gain and phase margin
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
vdd    vdd   0     {vdd}
ven    ens   0     {vdd}
venb   enbs  0     0
ren    ens   en    100
renb   enbs  enb   100
isink  ibias 0     10u

vsrc   src   0     {vdd/2}
rsrc   src   inp   100
cload  out   0     2p

* The inductor closes the loop at DC only and the capacitor carries the
* stimulus, so above 1 Hz inn follows vac with the DC point kept.
lbreak out   inn   1e9
cbreak vac   inn   1
vac    vac   0     dc 0 ac 1

x1     vdd 0 inp inn out ibias en enb  out_buffer

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------
.control
set num_threads=1

* operating point
op
print v(out) v(x1.gp) v(x1.gn) -i(vdd)

* loop gain
ac dec 50 1 10g
let loop = -v(out)/v(inn)
let loop_mag = mag(loop)
let loop_ph = 180/pi*cph(loop)
meas ac dc_gain_db find vdb(loop) at=10

* A loop gain that never reaches 1 leaves ugf undefined, and the lines
* below then fail the run.
meas ac ugf when loop_mag=1 cross=last
meas ac phase_at_ugf find loop_ph when loop_mag=1 cross=last
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_at_ugf
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
