* otra_gate header drop at the core current and leakage when off
* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* The first copy is on and carries the core's 1 mA from top, the second is
* off with top held at ground, where its leakage is largest.
vdd   vdd   0     {vdd}
von   enon  0     0
voff  enoff 0     {vdd}

xon   vdd   0     enon   topon   otra_gate
iload topon 0     1m

xoff  vdd   0     enoff  topoff  otra_gate
vtop  topoff 0    0

.control
set num_threads=1

* ------------------------------------------------------------------------
* Drop and leakage
* ------------------------------------------------------------------------
* read from a transient, so that a failed operating point cannot stand in
tran 10n 5u
meas tran von avg v(topon) from=4u to=5u
meas tran ileak avg i(vtop) from=4u to=5u
let drop_mv = 1000*(v(vdd)[0] - von)
let leak_na = 1e9*ileak
echo "drop_mv = $&drop_mv"
echo "leak_na = $&leak_na"
.endc
.end
