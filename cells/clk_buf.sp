* Sampler clock buffer
.subckt clk_buf in clk_r clk_f vdd vss

* Split into true and complement
* 4 fins: one size for every split device, so the two sides load the input alike
Nr1p r1 in vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nr1n r1 in vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nr2p r2 r1 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nr2n r2 r1 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
* Always-on pass gate stands in for the second inverter of the true side
Npassn in vdd f0 vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Npassp in vss f0 vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nf1p f1 f0 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nf1n f1 f0 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* Align the two sides
* 2 fins: cross-coupled pairs pull the edges together and stay weaker than the paths
Nx1rfp f1 r2 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nx1rfn f1 r2 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nx1frp r2 f1 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nx1frn r2 f1 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Predrivers
* 32 fins: fan-out of 4 into the drivers
Nr3p r3 r2 vdd vdd pmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Nr3n r3 r2 vss vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Nf3p f3 f1 vdd vdd pmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Nf3n f3 f1 vss vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Nx2rfp f3 r3 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nx2rfn f3 r3 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nx2frp r3 f3 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nx2frn r3 f3 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Drivers
* 128 fins: 150 um of trunk on each output, 81 fF of wire at wire 2, and two 96-fin tee repeaters
Nrdrvp clk_r r3 vdd vdd pmos_slvt l=20n nfin=128 asej={aj(128)} adej={aj(128)} psej={pj(128)} pdej={pj(128)}
Nrdrvn clk_r r3 vss vss nmos_slvt l=20n nfin=128 asej={aj(128)} adej={aj(128)} psej={pj(128)} pdej={pj(128)}
Nfdrvp clk_f f3 vdd vdd pmos_slvt l=20n nfin=128 asej={aj(128)} adej={aj(128)} psej={pj(128)} pdej={pj(128)}
Nfdrvn clk_f f3 vss vss nmos_slvt l=20n nfin=128 asej={aj(128)} adej={aj(128)} psej={pj(128)} pdej={pj(128)}
* 2 fins: matches the divider input on clk_r
Nfdummyp fdummy clk_f vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nfdummyn fdummy clk_f vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Wire load
Cw_r1 r1 vss {0.15f*wire*cscale}
Cw_r2 r2 vss {0.15f*wire*cscale}
Cw_f0 f0 vss {0.15f*wire*cscale}
Cw_f1 f1 vss {0.15f*wire*cscale}
Cw_r3 r3 vss {0.15f*wire*cscale}
Cw_f3 f3 vss {0.15f*wire*cscale}
Cw_clk_r clk_r vss {0.15f*wire*cscale}
Cw_clk_f clk_f vss {0.15f*wire*cscale}
Cw_fdummy fdummy vss {0.15f*wire*cscale}
.ends clk_buf
