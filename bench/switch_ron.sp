switch_ron: test_switch on-resistance and X-node capacitance
* ------------------------------------------------------------------------
* switch_ron.sp   test_switch on-resistance and X-node load
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------
vdd    vdd     0       {vdd}
vhigh  high_s  0       {vdd}
vlow   low_s   0       0
rhigh  high_s  high    100
rlow   low_s   low     100

* ------------------------------------------------------------------------
* Resistance fixture
* ------------------------------------------------------------------------
* Each gate carries +2 uA in one copy and -2 uA in the other, and Ron is
* the difference of the two drops, so leakage into the far node cancels.
.param itest = 2u
vlevel level   0       0.8

* normal mode, X-side select closed
xnorm_p  vdd 0 level level level level level level bnp_p bnn_p level level low high low high low high test_switch
xnorm_m  vdd 0 level level level level level level bnp_m bnn_m level level low high low high low high test_switch
inorm_pp bnp_p 0 {itest}
inorm_pn bnn_p 0 {itest}
inorm_mp bnp_m 0 {-itest}
inorm_mn bnn_m 0 {-itest}

* injection mode, shunts, OTRA-side select and injection closed
* VCM is forced through its inner net to sweep the shunt level.
xinj_p   vdd 0 inp_p inn_p level level level level bip_p bin_p isrc_p level high low high low high low test_switch
xinj_m   vdd 0 inp_m inn_m level level level level bip_m bin_m isrc_m level high low high low high low test_switch
vvcm_p   xinj_p.vcm  level  0
vvcm_m   xinj_m.vcm  level  0
iinj_p1  inp_p  0 {itest}
iinj_p2  inn_p  0 {itest}
iinj_p3  bip_p  0 {itest}
iinj_p4  bin_p  0 {itest}
iinj_p5  isrc_p 0 {itest}
iinj_m1  inp_m  0 {-itest}
iinj_m2  inn_m  0 {-itest}
iinj_m3  bip_m  0 {-itest}
iinj_m4  bin_m  0 {-itest}
iinj_m5  isrc_m 0 {-itest}

* divider alone on its own supply, shunt pins left open
vdiv     vdd_div  0  {vdd}
xdiv     vdd_div 0 div_p div_n level level level level div_bp div_bn level level high low high low low high test_switch

* ------------------------------------------------------------------------
* Capacitance fixture
* ------------------------------------------------------------------------
* One copy per level is driven on xp alone through an ammeter. binp is left
* open to read the select's own load without the buffer.
vac03  ac03  0  dc 0.3  ac 1
vac05  ac05  0  dc 0.5  ac 1
vac07  ac07  0  dc 0.7  ac 1
vac09  ac09  0  dc 0.9  ac 1
vac11  ac11  0  dc 1.1  ac 1
vac13  ac13  0  dc 1.3  ac 1
vdc03  dc03  0  0.3
vdc05  dc05  0  0.5
vdc07  dc07  0  0.7
vdc09  dc09  0  0.9
vdc11  dc11  0  1.1
vdc13  dc13  0  1.3

vcn03  ac03  xn03  0
vcn05  ac05  xn05  0
vcn07  ac07  xn07  0
vcn09  ac09  xn09  0
vcn11  ac11  xn11  0
vcn13  ac13  xn13  0
xcn03  vdd 0 dc03 dc03 xn03 dc03 dc03 dc03 bn03 bm03 dc03 dc03 low high low high low high test_switch
xcn05  vdd 0 dc05 dc05 xn05 dc05 dc05 dc05 bn05 bm05 dc05 dc05 low high low high low high test_switch
xcn07  vdd 0 dc07 dc07 xn07 dc07 dc07 dc07 bn07 bm07 dc07 dc07 low high low high low high test_switch
xcn09  vdd 0 dc09 dc09 xn09 dc09 dc09 dc09 bn09 bm09 dc09 dc09 low high low high low high test_switch
xcn11  vdd 0 dc11 dc11 xn11 dc11 dc11 dc11 bn11 bm11 dc11 dc11 low high low high low high test_switch
xcn13  vdd 0 dc13 dc13 xn13 dc13 dc13 dc13 bn13 bm13 dc13 dc13 low high low high low high test_switch

* same with sel high, X-side select open as in band-pass mode
vct03  ac03  xt03  0
vct05  ac05  xt05  0
vct07  ac07  xt07  0
vct09  ac09  xt09  0
vct11  ac11  xt11  0
vct13  ac13  xt13  0
xct03  vdd 0 dc03 dc03 xt03 dc03 dc03 dc03 bt03 bu03 dc03 dc03 low high high low low high test_switch
xct05  vdd 0 dc05 dc05 xt05 dc05 dc05 dc05 bt05 bu05 dc05 dc05 low high high low low high test_switch
xct07  vdd 0 dc07 dc07 xt07 dc07 dc07 dc07 bt07 bu07 dc07 dc07 low high high low low high test_switch
xct09  vdd 0 dc09 dc09 xt09 dc09 dc09 dc09 bt09 bu09 dc09 dc09 low high high low low high test_switch
xct11  vdd 0 dc11 dc11 xt11 dc11 dc11 dc11 bt11 bu11 dc11 dc11 low high high low low high test_switch
xct13  vdd 0 dc13 dc13 xt13 dc13 dc13 dc13 bt13 bu13 dc13 dc13 low high high low low high test_switch

* ------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------
.control
set num_threads=1

* on-resistance, 0.3 to 1.3 V
dc vlevel 0.3 1.3 0.01
let per_kohm = 1/(2*2u*1k)
let shunt_p  = (v(inp_m) - v(inp_p))*per_kohm
let shunt_n  = (v(inn_m) - v(inn_p))*per_kohm
let xsel_p   = (v(bnp_m) - v(bnp_p))*per_kohm
let xsel_n   = (v(bnn_m) - v(bnn_p))*per_kohm
let osel_p   = (v(bip_m) - v(bip_p))*per_kohm
let osel_n   = (v(bin_m) - v(bin_p))*per_kohm
let inject   = (v(isrc_m) - v(isrc_p))*per_kohm

let ron_shunt_kohm = vecmax(shunt_p)
if vecmax(shunt_n) > ron_shunt_kohm
  let ron_shunt_kohm = vecmax(shunt_n)
end
let ron_select_kohm = vecmax(xsel_p)
if vecmax(xsel_n) > ron_select_kohm
  let ron_select_kohm = vecmax(xsel_n)
end
if vecmax(osel_p) > ron_select_kohm
  let ron_select_kohm = vecmax(osel_p)
end
if vecmax(osel_n) > ron_select_kohm
  let ron_select_kohm = vecmax(osel_n)
end
let ron_inject_kohm = vecmax(inject)
print ron_shunt_kohm ron_select_kohm ron_inject_kohm

let idiv_ua = -1e6*i(vdiv)[0]
let vcm_v   = v(xdiv.vcm)[0]
print idiv_ua vcm_v

* xp load at 1 MHz, worst of the six levels
ac lin 1 1meg 1meg
let farad = 1/(2*pi*1meg*1f)
let cx_on  = vector(6)
let cx_off = vector(6)
let cx_on[0]  = farad*imag(i(vcn03))
let cx_on[1]  = farad*imag(i(vcn05))
let cx_on[2]  = farad*imag(i(vcn07))
let cx_on[3]  = farad*imag(i(vcn09))
let cx_on[4]  = farad*imag(i(vcn11))
let cx_on[5]  = farad*imag(i(vcn13))
let cx_off[0] = farad*imag(i(vct03))
let cx_off[1] = farad*imag(i(vct05))
let cx_off[2] = farad*imag(i(vct07))
let cx_off[3] = farad*imag(i(vct09))
let cx_off[4] = farad*imag(i(vct11))
let cx_off[5] = farad*imag(i(vct13))
let cx_ff     = vecmax(cx_on)
let cx_off_ff = vecmax(cx_off)
print cx_ff cx_off_ff
.endc

.end
