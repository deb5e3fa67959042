* otra core transresistance at DC, with its gates and compensation
* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* The gates and the compensation are not cells of the core's own
* configuration, so they come in here with the level above.
.include circuit/otra_gate.sp
.include circuit/otra_comp.sp
.include circuit/otra.sp
vdd   vdd  0  {vdd}
venb  enb  0  0
x1    vdd  0  enb  n  p  voa  vob  otra
lfa   voa  n  1e9
lfb   vob  p  1e9
iinn  0    n    dc 0 ac 1
iinp  0    p    dc 0 ac 1 180

.control
set num_threads=1

* ------------------------------------------------------------------------
* Transresistance, antiphase input currents
* ------------------------------------------------------------------------
ac dec 10 100 1e4
let rm = mag(v(voa))
meas ac rm_ohm find rm at=1e3
let rm_mohm = rm_ohm/1e6
print rm_mohm
.endc
.end
