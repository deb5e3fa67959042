* otra_comp Miller zero and its match between the two branches
* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* One copy of the block for each branch: the top plate of that branch is
* driven, the other held, and both resistor ends sit on zero-volt sources
* that read the branch current. Every node rests at mid-supply.
vmid  mid  0    {vdd/2}

va2   ga2  mid  dc 0 ac 1
vah1  ha1  mid  0
vah2  ha2  mid  0
xa    mid  ga2  ha1  ha2  0  otra_comp

vb1   gb1  mid  dc 0 ac 1
vbh1  hb1  mid  0
vbh2  hb2  mid  0
xb    gb1  mid  hb1  hb2  0  otra_comp

.control
set num_threads=1

* ------------------------------------------------------------------------
* Zero of each branch
* ------------------------------------------------------------------------
* The branch current leads the drive by 90 deg well below the zero and by
* 45 deg at fz = 1/(2 pi Rz Cc).
ac dec 100 1e6 1e9
let lead1 = 180/pi*cph(i(vah1))
let lead2 = 180/pi*cph(i(vbh2))
meas ac fz1 when lead1=45
meas ac fz2 when lead2=45
let fz1_mhz = fz1/1e6
let fz2_mhz = fz2/1e6
let mismatch = 200*abs(fz1 - fz2)/(fz1 + fz2)
echo "fz_mhz = $&fz1_mhz"
echo "fz_mhz = $&fz2_mhz"
echo "fz_mismatch_pct = $&mismatch"
.endc
.end
