logic_leak: mode_logic floating-input leakage and truth table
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
* Leakage copy, EN low, every other input floating at mid-supply
* ------------------------------------------------------------------------
ven_lk   en_lk_s  0       0
ren_lk   en_lk_s  en_lk   100
rtm1_lk  mid      tm1_lk  100k
rtm0_lk  mid      tm0_lk  100k
rbp_lk   mid      bp_lk   100k
rfc3_lk  mid      fc3_lk  100k
rfc2_lk  mid      fc2_lk  100k
rfc1_lk  mid      fc1_lk  100k
rfc0_lk  mid      fc0_lk  100k
xleak    vdd_lk 0 en_lk tm1_lk tm0_lk bp_lk fc3_lk fc2_lk fc1_lk fc0_lk
+        ena_lk enb_lk shunt_lk shuntb_lk sel_lk selb_lk inj_lk injb_lk
+        seg3_lk seg3b_lk seg2_lk seg2b_lk seg1_lk seg1b_lk seg0_lk seg0b_lk mode_logic
cena_lk    ena_lk     0  1p
cenb_lk    enb_lk     0  1p
cshunt_lk  shunt_lk   0  0.2p
cshuntb_lk shuntb_lk  0  0.2p
csel_lk    sel_lk     0  0.2p
cselb_lk   selb_lk    0  0.2p
cinj_lk    inj_lk     0  0.2p
cinjb_lk   injb_lk    0  0.2p
cseg3_lk   seg3_lk    0  0.1p
cseg3b_lk  seg3b_lk   0  0.1p
cseg2_lk   seg2_lk    0  0.1p
cseg2b_lk  seg2b_lk   0  0.1p
cseg1_lk   seg1_lk    0  0.1p
cseg1b_lk  seg1b_lk   0  0.1p
cseg0_lk   seg0_lk    0  0.1p
cseg0b_lk  seg0b_lk   0  0.1p

* ------------------------------------------------------------------------
* Truth-table copy, all 256 codes at one slot each
* ------------------------------------------------------------------------
* code = 128*EN + 64*TM1 + 32*TM0 + 16*BP + FC, counted in binary
.param slot = 50n
ven   en_s   0  pulse(0 {vdd} {128*slot} 1n 1n {128*slot-1n} {256*slot})
vtm1  tm1_s  0  pulse(0 {vdd} {64*slot}  1n 1n {64*slot-1n}  {128*slot})
vtm0  tm0_s  0  pulse(0 {vdd} {32*slot}  1n 1n {32*slot-1n}  {64*slot})
vbp   bp_s   0  pulse(0 {vdd} {16*slot}  1n 1n {16*slot-1n}  {32*slot})
vfc3  fc3_s  0  pulse(0 {vdd} {8*slot}   1n 1n {8*slot-1n}   {16*slot})
vfc2  fc2_s  0  pulse(0 {vdd} {4*slot}   1n 1n {4*slot-1n}   {8*slot})
vfc1  fc1_s  0  pulse(0 {vdd} {2*slot}   1n 1n {2*slot-1n}   {4*slot})
vfc0  fc0_s  0  pulse(0 {vdd} {slot}     1n 1n {slot-1n}     {2*slot})
ren   en_s   en   100
rtm1  tm1_s  tm1  100
rtm0  tm0_s  tm0  100
rbp   bp_s   bp   100
rfc3  fc3_s  fc3  100
rfc2  fc2_s  fc2  100
rfc1  fc1_s  fc1  100
rfc0  fc0_s  fc0  100
xlogic   vdd 0 en tm1 tm0 bp fc3 fc2 fc1 fc0
+        ena enb shunt shuntb sel selb inj injb
+        seg3 seg3b seg2 seg2b seg1 seg1b seg0 seg0b mode_logic
cena     ena     0  1p
cenb     enb     0  1p
cshunt   shunt   0  0.2p
cshuntb  shuntb  0  0.2p
csel     sel     0  0.2p
cselb    selb    0  0.2p
cinj     inj     0  0.2p
cinjb    injb    0  0.2p
cseg3    seg3    0  0.1p
cseg3b   seg3b   0  0.1p
cseg2    seg2    0  0.1p
cseg2b   seg2b   0  0.1p
cseg1    seg1    0  0.1p
cseg1b   seg1b   0  0.1p
cseg0    seg0    0  0.1p
cseg0b   seg0b   0  0.1p

* ------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) i(vleak) v(ena) v(enb) v(shunt) v(shuntb) v(sel) v(selb) v(inj) v(injb)
+    v(seg3) v(seg3b) v(seg2) v(seg2b) v(seg1) v(seg1b) v(seg0) v(seg0b)

* One 50 ns slot a code. The run goes 200 ns past the last code, where EN
* falls and ena and enb make their second edge. The 5 ns step ceiling halves
* the run time against the 1 ns default and leaves the figures unchanged.
tran 1n 13u 0 5n

* leakage over the last microsecond
meas tran idd_mean avg i(vleak) from=11.8u to=12.8u
let idd_ua = -1e6*idd_mean
print idd_ua

* 10-90 % edges, first rise and fall of every output
let vsup = v(vdd)[0]
let low  = 0.1*vsup
let high = 0.9*vsup
let edge_max = 0
foreach name ena enb shunt shuntb sel selb inj injb seg3 seg3b seg2 seg2b seg1 seg1b seg0 seg0b
  meas tran rise_$name trig v($name) val=$&low  rise=1 targ v($name) val=$&high rise=1
  meas tran fall_$name trig v($name) val=$&high fall=1 targ v($name) val=$&low  fall=1
  if rise_$name > edge_max
    let edge_max = rise_$name
  end
  if fall_$name > edge_max
    let edge_max = fall_$name
  end
end
let edge_ns = 1e9*edge_max
print edge_ns

* every output sampled 45 ns into each slot
linearize v(vdd) v(ena) v(enb) v(shunt) v(shuntb) v(sel) v(selb) v(inj) v(injb)
+         v(seg3) v(seg3b) v(seg2) v(seg2b) v(seg1) v(seg1b) v(seg0) v(seg0b)
let vsup   = v(vdd)[0]
let margin = 0.1*vsup

* expected levels of every code
let code        = vector(256)
let bit_en      = floor(code/128) % 2
let bit_tm1     = floor(code/64) % 2
let bit_tm0     = floor(code/32) % 2
let bit_bp      = floor(code/16) % 2
let test        = bit_en*(bit_tm1 + bit_tm0 - 2*bit_tm1*bit_tm0)
let want_ena    = bit_en
let want_shunt  = test
let want_sel    = test + bit_en*bit_bp - test*bit_bp
let want_inj    = bit_en*bit_tm1*(1 - bit_tm0)
let want_seg3   = 1 - bit_en*(floor(code/8) % 2)
let want_seg2   = 1 - bit_en*(floor(code/4) % 2)
let want_seg1   = 1 - bit_en*(floor(code/2) % 2)
let want_seg0   = 1 - bit_en*(code % 2)
let want_enb    = 1 - want_ena
let want_shuntb = 1 - want_shunt
let want_selb   = 1 - want_sel
let want_injb   = 1 - want_inj
let want_seg3b  = 1 - want_seg3
let want_seg2b  = 1 - want_seg2
let want_seg1b  = 1 - want_seg1
let want_seg0b  = 1 - want_seg0

* outputs off their expected rail by more than 10 % of the supply
let errors = 0
let index  = 0
while index < 256
  let k = 50*index + 45
  foreach name ena enb shunt shuntb sel selb inj injb seg3 seg3b seg2 seg2b seg1 seg1b seg0 seg0b
    let want = want_$name
    if abs(v($name)[k] - vsup*want[index]) > margin
      let errors = errors + 1
    end
  end
  let index = index + 1
end
print errors
.endc

.end
