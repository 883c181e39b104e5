* Demux phase route and load

* 12.5 um of phase route
* M6 0.16 um wide between VSS shields: 2.37 ohm/um and 0.32 fF/um (doc/floorplan.rst)
.subckt phase_section a b vss
Ca a vss {0.5*12.5*0.32f*wire*cscale}
Rab a b {12.5*2.37*rscale}
Cb b vss {0.5*12.5*0.32f*wire*cscale}
.ends phase_section

* Route of one divider phase across the byte, the same tree as the sampler clocks
.subckt phase_route phase t0 t1 t2 t3 t4 t5 t6 t7 vss
Xleft1 phase left1 vss phase_section
Xleft2 left1 left2 vss phase_section
Xleft3 left2 left3 vss phase_section
Xleft4 left3 left4 vss phase_section
Xleft5 left4 left5 vss phase_section
Xleft6 left5 left_tee vss phase_section
Xt1 left_tee t1 vss phase_section
Xt0a t1 t0a vss phase_section
Xt0b t0a t0 vss phase_section
Xt2 left_tee t2 vss phase_section
Xt3a t2 t3a vss phase_section
Xt3b t3a t3 vss phase_section
Xright1 phase right1 vss phase_section
Xright2 right1 right2 vss phase_section
Xright3 right2 right3 vss phase_section
Xright4 right3 right4 vss phase_section
Xright5 right4 right5 vss phase_section
Xright6 right5 right_tee vss phase_section
Xt5 right_tee t5 vss phase_section
Xt4a t5 t4a vss phase_section
Xt4b t4a t4 vss phase_section
Xt6 right_tee t6 vss phase_section
Xt7a t6 t7a vss phase_section
Xt7b t7a t7 vss phase_section
.ends phase_route

* Phase pins of one demux
* A demux flop puts 3 P and 3 N fins on its clock: the 1-fin clock inverter and one device of
* each of its four transmission and feedback gates. c2_1, c2_0, c4_1 and c4_0 clock one flop
* each, c4_2 two (rise2, fall0), and c4_3 two flops and the 1-fin inverter of the late copy.
* The devices sit on the rails because their channels go nowhere else.
.subckt demux_pins c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 vdd vss
Nc21n vss c2_1 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nc21p vdd c2_1 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nc20n vss c2_0 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nc20p vdd c2_0 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nc43n vss c4_3 vss vss nmos_lvt l=20n nfin=7 asej={aj(7)} adej={aj(7)} psej={pj(7)} pdej={pj(7)}
Nc43p vdd c4_3 vdd vdd pmos_lvt l=20n nfin=7 asej={aj(7)} adej={aj(7)} psej={pj(7)} pdej={pj(7)}
Nc42n vss c4_2 vss vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Nc42p vdd c4_2 vdd vdd pmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Nc41n vss c4_1 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nc41p vdd c4_1 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nc40n vss c4_0 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nc40p vdd c4_0 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
.ends demux_pins

* Routes with the seven other slices' demux pins
* The lane's own demux hangs on the far taps (DQ0).
.subckt demux_load c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 c2_1_far c2_0_far c4_3_far c4_2_far c4_1_far c4_0_far vdd vss
Xc2_1 c2_1 c2_1_far a1 a2 a3 a4 a5 a6 a7 vss phase_route
Xc2_0 c2_0 c2_0_far b1 b2 b3 b4 b5 b6 b7 vss phase_route
Xc4_3 c4_3 c4_3_far c1 c2 c3 c4 c5 c6 c7 vss phase_route
Xc4_2 c4_2 c4_2_far d1 d2 d3 d4 d5 d6 d7 vss phase_route
Xc4_1 c4_1 c4_1_far e1 e2 e3 e4 e5 e6 e7 vss phase_route
Xc4_0 c4_0 c4_0_far f1 f2 f3 f4 f5 f6 f7 vss phase_route
Xpins1 a1 b1 c1 d1 e1 f1 vdd vss demux_pins
Xpins2 a2 b2 c2 d2 e2 f2 vdd vss demux_pins
Xpins3 a3 b3 c3 d3 e3 f3 vdd vss demux_pins
Xpins4 a4 b4 c4 d4 e4 f4 vdd vss demux_pins
Xpins5 a5 b5 c5 d5 e5 f5 vdd vss demux_pins
Xpins6 a6 b6 c6 d6 e6 f6 vdd vss demux_pins
Xpins7 a7 b7 c7 d7 e7 f7 vdd vss demux_pins
.ends demux_load
