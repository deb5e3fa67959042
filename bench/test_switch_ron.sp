* test_switch buffer-select on-resistance, block alone
* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* Each select carries +2 uA in one copy and -2 uA in the other, and Ron is
* the difference of the two drops, so leakage into the far node cancels.
* The X-side gates are closed in the first pair, the OTRA-side gates in the
* second. Shunts and injection stay open.
.param itest = 2u
vdd    vdd     0       {vdd}
vhigh  high    0       {vdd}
vlow   low     0       0
vlevel level   0       0.8

xx_p   vdd 0 level level level level level level bxp_p bxn_p level level low high low high low high test_switch
xx_m   vdd 0 level level level level level level bxp_m bxn_m level level low high low high low high test_switch
ixpp   bxp_p  0  {itest}
ixnp   bxn_p  0  {itest}
ixpm   bxp_m  0  {-itest}
ixnm   bxn_m  0  {-itest}

xo_p   vdd 0 level level level level level level bop_p bon_p level level low high high low low high test_switch
xo_m   vdd 0 level level level level level level bop_m bon_m level level low high high low low high test_switch
iopp   bop_p  0  {itest}
ionp   bon_p  0  {itest}
iopm   bop_m  0  {-itest}
ionm   bon_m  0  {-itest}

* ------------------------------------------------------------------------
* Load on xp
* ------------------------------------------------------------------------
* One copy per level, X-side select closed, is driven on xp alone through
* an ammeter. binp is left open to read the select's own load.
vac03  ac03  0  dc 0.3  ac 1
vac07  ac07  0  dc 0.7  ac 1
vac11  ac11  0  dc 1.1  ac 1
vac13  ac13  0  dc 1.3  ac 1
vdc03  dc03  0  0.3
vdc07  dc07  0  0.7
vdc11  dc11  0  1.1
vdc13  dc13  0  1.3
vcx03  ac03  xc03  0
vcx07  ac07  xc07  0
vcx11  ac11  xc11  0
vcx13  ac13  xc13  0
xc03   vdd 0 dc03 dc03 xc03 dc03 dc03 dc03 bc03 bd03 dc03 dc03 low high low high low high test_switch
xc07   vdd 0 dc07 dc07 xc07 dc07 dc07 dc07 bc07 bd07 dc07 dc07 low high low high low high test_switch
xc11   vdd 0 dc11 dc11 xc11 dc11 dc11 dc11 bc11 bd11 dc11 dc11 low high low high low high test_switch
xc13   vdd 0 dc13 dc13 xc13 dc13 dc13 dc13 bc13 bd13 dc13 dc13 low high low high low high test_switch

.control
set num_threads=1

* ------------------------------------------------------------------------
* On-resistance, 0.3 to 1.3 V
* ------------------------------------------------------------------------
dc vlevel 0.3 1.3 0.01
let per_kohm = 1/(2*2u*1k)
let x_p = (v(bxp_m) - v(bxp_p))*per_kohm
let x_n = (v(bxn_m) - v(bxn_p))*per_kohm
let o_p = (v(bop_m) - v(bop_p))*per_kohm
let o_n = (v(bon_m) - v(bon_p))*per_kohm
let ron_x_kohm = vecmax(x_p)
if vecmax(x_n) > ron_x_kohm
  let ron_x_kohm = vecmax(x_n)
end
let ron_otra_kohm = vecmax(o_p)
if vecmax(o_n) > ron_otra_kohm
  let ron_otra_kohm = vecmax(o_n)
end
echo "ron_x_kohm = $&ron_x_kohm"
echo "ron_otra_kohm = $&ron_otra_kohm"

* ------------------------------------------------------------------------
* Load on xp at 1 MHz, worst of the four levels
* ------------------------------------------------------------------------
ac lin 1 1meg 1meg
let farad = 1/(2*pi*1meg*1f)
let cx = vector(4)
let cx[0] = farad*imag(i(vcx03))
let cx[1] = farad*imag(i(vcx07))
let cx[2] = farad*imag(i(vcx11))
let cx[3] = farad*imag(i(vcx13))
let cx_ff = vecmax(cx)
echo "cx_ff = $&cx_ff"
.endc
.end
