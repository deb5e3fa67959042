* test_source injected current against VREF over the replica, block alone
* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* EN rises at 2 us. The output is held at 0.9 V, then swept from 0.6 V to
* 1.2 V between 21 and 41 us. The bias sink is the 10 uA of bias_ref.
.param vref = 0.563
vsup   vdd    0      {vdd}
vrefs  refs   0      {vref}
rref   refs   vrefin 10k
bsink  ibias  0      i = 10u * (1 - exp(-max(v(ibias), 0) / 0.05))
ven    en     0      pwl(0 0  2u 0  2.001u {vdd})
venb   enb    0      pwl(0 {vdd}  2u {vdd}  2.001u 0)
xdut   vdd    0  vrefin  vr  vr  iout  ibias  en  enb  test_source
vout   iout   0      pwl(0 0.9  20u 0.9  21u 0.6  41u 1.2)

* Two units at exactly VREF give the nominal VREF/Rrep at this corner. They
* are drawn as kit resistors of res_unit's size, because a res_unit instance
* would hold the rows to the schematic while that cell has no layout.
vrep   rtop   0      {vref}
xrep1  rtop   rmid   0  sky130_fd_pr__res_high_po w=1 l=84.9
xrep2  rmid   0      0  sky130_fd_pr__res_high_po w=1 l=84.9

.control
set num_threads=1

* ------------------------------------------------------------------------
* Injected current and its error
* ------------------------------------------------------------------------
tran 10n 42u 0 10n
let iinj_a  = i(vout)
let ideal_a = -i(vrep)
let error   = 100 * (iinj_a / ideal_a - 1)
meas tran iout_a avg iinj_a  from=18u to=20u
meas tran ideal  avg ideal_a from=18u to=20u
let window        = (time gt 21u) * (time lt 41u)
let iout_ua       = iout_a * 1e6
let nominal_ua    = ideal * 1e6
let error_pct     = 100 * (iout_a / ideal - 1)
let error_max_pct = vecmax(abs(error) * window)
echo "iout_ua = $&iout_ua"
echo "nominal_ua = $&nominal_ua"
echo "error_pct = $&error_pct"
echo "error_max_pct = $&error_max_pct"
.endc
.end
