* ------------------------------------------------------------------------
* mode_logic.sp   EN, TM1, TM0 mode decoder
* ------------------------------------------------------------------------
.subckt mode_logic vdd vss en tm1 tm0 ena enb tst tstb inj injb

* ------------------------------------------------------------------------
* TM gating
* ------------------------------------------------------------------------
* TM1 and TM0 reach nothing but these two gates. With EN low the nfet stack
* is cut, so a TM pin left floating at mid-supply draws only leakage.
x1   en     tm1    vss vss vdd vdd  gate1  sky130_fd_sc_hd__nand2_1
x2   en     tm0    vss vss vdd vdd  gate0  sky130_fd_sc_hd__nand2_1

* ------------------------------------------------------------------------
* Decode
* ------------------------------------------------------------------------
* test when exactly one TM bit is set
x3   gate1  gate0  vss vss vdd vdd  test_n  sky130_fd_sc_hd__xnor2_1
* inject for TM1 alone
x4   gate1  gate0  vss vss vdd vdd  inject  sky130_fd_sc_hd__nor2b_1

* ------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------
* x4 cells for the 0.2 pF switch gates
x5   test_n        vss vss vdd vdd  tst     sky130_fd_sc_hd__inv_4
x6   test_n        vss vss vdd vdd  tstb    sky130_fd_sc_hd__buf_4
x7   inject        vss vss vdd vdd  inj     sky130_fd_sc_hd__buf_4
x8   inject        vss vss vdd vdd  injb    sky130_fd_sc_hd__inv_4

* x8 cells for the 1 pF of core power switches
x9   en            vss vss vdd vdd  ena     sky130_fd_sc_hd__buf_8
x10  en            vss vss vdd vdd  enb     sky130_fd_sc_hd__inv_8

.ends mode_logic
