logic_leak: mode_logic floating-TM leakage and truth table
* ------------------------------------------------------------------------
* logic_leak.sp   mode_logic leakage and truth table
* ------------------------------------------------------------------------
.include circuit/mode_logic.sp

* ------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------
* The leakage copy has its own supply so that its current is read alone.
vdd    vdd     0  {vdd}
vleak  vdd_lk  0  {vdd}
vmid   mid     0  {vdd/2}

* ------------------------------------------------------------------------
* Leakage copy, EN low, TM floating at mid-supply
* ------------------------------------------------------------------------
ven_lk   en_lk_s  0       0
ren_lk   en_lk_s  en_lk   100
rtm1_lk  mid      tm1_lk  100k
rtm0_lk  mid      tm0_lk  100k
xleak    vdd_lk 0 en_lk tm1_lk tm0_lk ena_lk enb_lk tst_lk tstb_lk inj_lk injb_lk mode_logic
cena_lk  ena_lk   0  1p
cenb_lk  enb_lk   0  1p
ctst_lk  tst_lk   0  0.2p
ctstb_lk tstb_lk  0  0.2p
cinj_lk  inj_lk   0  0.2p
cinjb_lk injb_lk  0  0.2p

* ------------------------------------------------------------------------
* Truth-table copy, codes 0 to 7 at 100 ns each
* ------------------------------------------------------------------------
* code = 4*EN + 2*TM1 + TM0
ven   en_s   0  pulse(0 {vdd} 400n 1n 1n 399n 800n)
vtm1  tm1_s  0  pulse(0 {vdd} 200n 1n 1n 199n 400n)
vtm0  tm0_s  0  pulse(0 {vdd} 100n 1n 1n 99n  200n)
ren   en_s   en   100
rtm1  tm1_s  tm1  100
rtm0  tm0_s  tm0  100
xlogic  vdd 0 en tm1 tm0 ena enb tst tstb inj injb mode_logic
cena   ena   0  1p
cenb   enb   0  1p
ctst   tst   0  0.2p
ctstb  tstb  0  0.2p
cinj   inj   0  0.2p
cinjb  injb  0  0.2p

* ------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------
.control
set num_threads=1

tran 1n 3u

* leakage over the last microsecond
meas tran idd_mean avg i(vleak) from=2u to=3u
let idd_ua = -1e6*idd_mean
print idd_ua

* 10-90 % edges of every output
let vsup = v(vdd)[0]
let low  = 0.1*vsup
let high = 0.9*vsup
meas tran ena_rise  trig v(ena)  val=$&low  rise=1 targ v(ena)  val=$&high rise=1
meas tran ena_fall  trig v(ena)  val=$&high fall=1 targ v(ena)  val=$&low  fall=1
meas tran enb_rise  trig v(enb)  val=$&low  rise=1 targ v(enb)  val=$&high rise=1
meas tran enb_fall  trig v(enb)  val=$&high fall=1 targ v(enb)  val=$&low  fall=1
meas tran tst_rise  trig v(tst)  val=$&low  rise=1 targ v(tst)  val=$&high rise=1
meas tran tst_fall  trig v(tst)  val=$&high fall=1 targ v(tst)  val=$&low  fall=1
meas tran tstb_rise trig v(tstb) val=$&low  rise=1 targ v(tstb) val=$&high rise=1
meas tran tstb_fall trig v(tstb) val=$&high fall=1 targ v(tstb) val=$&low  fall=1
meas tran inj_rise  trig v(inj)  val=$&low  rise=1 targ v(inj)  val=$&high rise=1
meas tran inj_fall  trig v(inj)  val=$&high fall=1 targ v(inj)  val=$&low  fall=1
meas tran injb_rise trig v(injb) val=$&low  rise=1 targ v(injb) val=$&high rise=1
meas tran injb_fall trig v(injb) val=$&high fall=1 targ v(injb) val=$&low  fall=1
compose edges values ena_rise ena_fall enb_rise enb_fall tst_rise tst_fall tstb_rise tstb_fall inj_rise inj_fall injb_rise injb_fall
let edge_ns = 1e9*vecmax(edges)
print edge_ns

* expected levels per code, sampled 95 ns into each slot
linearize v(vdd) v(ena) v(enb) v(tst) v(tstb) v(inj) v(injb)
let vsup = v(vdd)[0]
let low  = 0.1*vsup
compose want_ena  values 0 0 0 0 1 1 1 1
compose want_tst  values 0 0 0 0 0 1 1 0
compose want_inj  values 0 0 0 0 0 0 1 0
let want_enb  = 1 - want_ena
let want_tstb = 1 - want_tst
let want_injb = 1 - want_inj
let errors = 0
let code = 0
while code < 8
  let k = 100*code + 95
  if abs(v(ena)[k]  - vsup*want_ena[code])  > low
    let errors = errors + 1
  end
  if abs(v(enb)[k]  - vsup*want_enb[code])  > low
    let errors = errors + 1
  end
  if abs(v(tst)[k]  - vsup*want_tst[code])  > low
    let errors = errors + 1
  end
  if abs(v(tstb)[k] - vsup*want_tstb[code]) > low
    let errors = errors + 1
  end
  if abs(v(inj)[k]  - vsup*want_inj[code])  > low
    let errors = errors + 1
  end
  if abs(v(injb)[k] - vsup*want_injb[code]) > low
    let errors = errors + 1
  end
  let code = code + 1
end
print errors
.endc

.end
