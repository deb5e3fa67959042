* ------------------------------------------------------------------------
* mode_logic.sp   temporary hand decoder for bring-up
* ------------------------------------------------------------------------
.subckt mode_logic vdd vss en tm1 tm0 bp fc3 fc2 fc1 fc0 ena enb shunt shuntb sel selb inj injb seg3 seg3b seg2 seg2b seg1 seg1b seg0 seg0b
xg1   en tm1 vss vss vdd vdd gate1   sky130_fd_sc_hd__nand2_1
xg0   en tm0 vss vss vdd vdd gate0   sky130_fd_sc_hd__nand2_1
xgb   en bp  vss vss vdd vdd gatebp  sky130_fd_sc_hd__nand2_1
xgf3  en fc3 vss vss vdd vdd gf3     sky130_fd_sc_hd__nand2_1
xgf2  en fc2 vss vss vdd vdd gf2     sky130_fd_sc_hd__nand2_1
xgf1  en fc1 vss vss vdd vdd gf1     sky130_fd_sc_hd__nand2_1
xgf0  en fc0 vss vss vdd vdd gf0     sky130_fd_sc_hd__nand2_1
xsh   gate1 gate0 vss vss vdd vdd nsh   sky130_fd_sc_hd__xor2_2
xshb  gate1 gate0 vss vss vdd vdd nshb  sky130_fd_sc_hd__xnor2_1
xbsh  nsh vss vss vdd vdd shunt   sky130_fd_sc_hd__buf_8
xbshb nshb vss vss vdd vdd shuntb sky130_fd_sc_hd__buf_8
xinj  gate1 gate0 vss vss vdd vdd ninj  sky130_fd_sc_hd__nor2b_2
xinjb gate1 gate0 vss vss vdd vdd ninjb sky130_fd_sc_hd__nand2b_2
xbinj  ninj vss vss vdd vdd inj   sky130_fd_sc_hd__buf_8
xbinjb ninjb vss vss vdd vdd injb sky130_fd_sc_hd__buf_8
xsel  nshb gatebp vss vss vdd vdd nsel sky130_fd_sc_hd__nand2_1
xbsel nsel vss vss vdd vdd sel sky130_fd_sc_hd__buf_8
xisel nsel vss vss vdd vdd selb sky130_fd_sc_hd__clkinv_4
xs3  gf3 vss vss vdd vdd seg3  sky130_fd_sc_hd__buf_8
xs3b gf3 vss vss vdd vdd seg3b sky130_fd_sc_hd__clkinv_4
xs2  gf2 vss vss vdd vdd seg2  sky130_fd_sc_hd__buf_8
xs2b gf2 vss vss vdd vdd seg2b sky130_fd_sc_hd__clkinv_4
xs1  gf1 vss vss vdd vdd seg1  sky130_fd_sc_hd__buf_8
xs1b gf1 vss vss vdd vdd seg1b sky130_fd_sc_hd__clkinv_4
xs0  gf0 vss vss vdd vdd seg0  sky130_fd_sc_hd__buf_8
xs0b gf0 vss vss vdd vdd seg0b sky130_fd_sc_hd__clkinv_4
xena en vss vss vdd vdd ena sky130_fd_sc_hd__buf_8
xenbi en vss vss vdd vdd nenb sky130_fd_sc_hd__clkinv_4
xenb nenb vss vss vdd vdd enb sky130_fd_sc_hd__buf_16
.ends mode_logic
