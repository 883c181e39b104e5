* Sampler clock route and load

* 12.5 um of clock route
* M7 0.16 um wide between VSS shields: 2.51 ohm/um and 0.27 fF/um (doc/floorplan.rst)
.subckt clock_section a b vss
Ca a vss {0.5*12.5*0.27f*wire*cscale}
Rab a b {12.5*2.51*rscale}
Cb b vss {0.5*12.5*0.27f*wire*cscale}
.ends clock_section

* Tee repeater
.subckt clock_repeater in out vdd vss
Np out in vdd vdd pmos_slvt l=20n nfin=96 asej={aj(96)} adej={aj(96)} psej={pj(96)} pdej={pj(96)} $ 96 fins: 75 um of branch and four slices, a 26 ps edge at the taps at ss_hot with doubled wire
Nn out in vss vss nmos_slvt l=20n nfin=96 asej={aj(96)} adej={aj(96)} psej={pj(96)} pdej={pj(96)}
.ends clock_repeater

* Route of one sampler clock across the byte
* A trunk from clk_buf to the middle of each half, an inverting repeater there, then a tee out to
* the slices, so the slices at both ends of a half (t0, t3, t4, t7) lie equally far down the wire.
* The repeater inverts, so each clock's slices hang on the other clock's trunk. t0 is DQ0, the far slice.
.subckt clock_route trunk t0 t1 t2 t3 t4 t5 t6 t7 vdd vss
Xleft1 trunk left1 vss clock_section
Xleft2 left1 left2 vss clock_section
Xleft3 left2 left3 vss clock_section
Xleft4 left3 left4 vss clock_section
Xleft5 left4 left5 vss clock_section
Xleft6 left5 left_in vss clock_section
Xleft_repeater left_in left_tee vdd vss clock_repeater
Xt1 left_tee t1 vss clock_section
Xt0a t1 t0a vss clock_section
Xt0b t0a t0 vss clock_section
Xt2 left_tee t2 vss clock_section
Xt3a t2 t3a vss clock_section
Xt3b t3a t3 vss clock_section
Xright1 trunk right1 vss clock_section
Xright2 right1 right2 vss clock_section
Xright3 right2 right3 vss clock_section
Xright4 right3 right4 vss clock_section
Xright5 right4 right5 vss clock_section
Xright6 right5 right_in vss clock_section
Xright_repeater right_in right_tee vdd vss clock_repeater
Xt5 right_tee t5 vss clock_section
Xt4a t5 t4a vss clock_section
Xt4b t4a t4 vss clock_section
Xt6 right_tee t6 vss clock_section
Xt7a t6 t7a vss clock_section
Xt7b t7a t7 vss clock_section
.ends clock_route

* Clock pin of one sampler
* The input inverter of the sampler's local clock buffer, with the second stage's gates as its
* load, so the pin's Miller charge follows the real clkb swing.
.subckt clock_pin clk vdd vss
Nck1p clkb clk vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ 4 fins: as the sampler's Nck1p
Nck1n clkb clk vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nck2p vdd clkb vdd vdd pmos_slvt l=20n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)} $ 12 fins: as its second stage
Nck2n vss clkb vss vss nmos_slvt l=20n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)}
Cw_clkb clkb vss {0.15f*wire*cscale}
.ends clock_pin

* Route with the seven other slices' sampler pins
* trunk is the other clock's driver output. The lane's own samplers hang on far (DQ0), and near is
* DQ1, the first slice the edge reaches.
.subckt clock_load trunk near far vdd vss
Xroute trunk far near t2 t3 t4 t5 t6 t7 vdd vss clock_route
Xpin1 near vdd vss clock_pin
Xpin2 t2 vdd vss clock_pin
Xpin3 t3 vdd vss clock_pin
Xpin4 t4 vdd vss clock_pin
Xpin5 t5 vdd vss clock_pin
Xpin6 t6 vdd vss clock_pin
Xpin7 t7 vdd vss clock_pin
.ends clock_load
