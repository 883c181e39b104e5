* Low-swing CTLE receiver
.subckt rx inp inn out outb ibias vdd vss

* Split tails of the CTLE pair
Ntailp sp ibias vdd vdd pmos_lvt l=20n nfin=20 asej={aj(20)} adej={aj(20)} psej={pj(20)} pdej={pj(20)} $ 5x the 4-fin bias diode
Ntailn sn ibias vdd vdd pmos_lvt l=20n nfin=20 asej={aj(20)} adej={aj(20)} psej={pj(20)} pdej={pj(20)}

* Input pair
Ninp ap inp sp vdd pmos_slvt l=20n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)} $ 48 fins: 1.8 mV offset sigma
Ninn an inn sn vdd pmos_slvt l=20n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)}

* Source degeneration
Rdegen sp sn {1.5k*rscale} $ sets the peaking against DC
Cdegen sp sn {35f*cscale} $ zero near 3 GHz

* First stage loads
Rloadp ap vss {1.4k*rscale} $ drop stays near 0.2 V at the hot corners
Rloadn an vss {1.4k*rscale}

* Gain stage, one mirror-loaded pair per phase
* A single-ended mirror output sets its own level, so the inverters below see a crossing that does
* not move with the tail current the way a resistor load would.
Ntailp2 sgp ibias vdd vdd pmos_lvt l=20n nfin=72 asej={aj(72)} adej={aj(72)} psej={pj(72)} pdej={pj(72)} $ 18x the bias diode: +-150 mV swing at ss_hot
Ngainpp bp ap sgp vdd pmos_slvt l=20n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)} $ gm/ID near 12 at the gain tail current
Ngainpn mp an sgp vdd pmos_slvt l=20n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)}
Nmirrorpd mp mp vss vss nmos_slvt l=20n nfin=24 asej={aj(24)} adej={aj(24)} psej={pj(24)} pdej={pj(24)} $ VGS near 0.3 V keeps the pair saturated
Nmirrorpo bp mp vss vss nmos_slvt l=20n nfin=24 asej={aj(24)} adej={aj(24)} psej={pj(24)} pdej={pj(24)}
Ntailn2 sgn ibias vdd vdd pmos_lvt l=20n nfin=72 asej={aj(72)} adej={aj(72)} psej={pj(72)} pdej={pj(72)}
Ngainnn bn an sgn vdd pmos_slvt l=20n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)}
Ngainnp mn ap sgn vdd pmos_slvt l=20n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)}
Nmirrornd mn mn vss vss nmos_slvt l=20n nfin=24 asej={aj(24)} adej={aj(24)} psej={pj(24)} pdej={pj(24)}
Nmirrorno bn mn vss vss nmos_slvt l=20n nfin=24 asej={aj(24)} adej={aj(24)} psej={pj(24)} pdej={pj(24)}

* Trip-point reference
* A shorted copy of the first inverter sits at its own trip point, and both gain outputs return
* to it through Rtrip, so they cross exactly where the inverters switch at every corner.
Ntripn trip trip vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ same flavour and ratio as the first inverters
Ntripp trip trip vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Rtripp bp trip {1.8k*rscale} $ sets the gain-stage swing
Rtripn bn trip {1.8k*rscale}

* First inverters
Nfirstpn cp bn vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ slvt 3:4: fast switching on the small swing at ss_hot
Nfirstpp cp bn vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nfirstnn cn bp vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nfirstnp cn bp vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* Cross-coupled pair
* The weak inverters pull the two rails together at the crossing, so a common-mode error at bp and bn
* moves both edges the same way instead of stretching one phase.
Ncrosspn cp cn vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one fin, a third of the first inverter
Ncrosspp cp cn vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ncrossnn cn cp vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ncrossnp cn cp vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* Output drivers
Noutn out cn vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Noutp out cn vdd vdd pmos_lvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ 8:3 trimmed for duty error into 4+4 fins
Noutbn outb cp vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Noutbp outb cp vdd vdd pmos_lvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}

* Wire load
Cw_sp sp vss {0.15f*wire*cscale}
Cw_sn sn vss {0.15f*wire*cscale}
Cw_ap ap vss {0.15f*wire*cscale}
Cw_an an vss {0.15f*wire*cscale}
Cw_sgp sgp vss {0.15f*wire*cscale}
Cw_sgn sgn vss {0.15f*wire*cscale}
Cw_mp mp vss {0.15f*wire*cscale}
Cw_mn mn vss {0.15f*wire*cscale}
Cw_trip trip vss {0.15f*wire*cscale}
Cw_bp bp vss {0.15f*wire*cscale}
Cw_bn bn vss {0.15f*wire*cscale}
Cw_cp cp vss {0.15f*wire*cscale}
Cw_cn cn vss {0.15f*wire*cscale}
Cw_out out vss {0.15f*wire*cscale}
Cw_outb outb vss {0.15f*wire*cscale}
.ends rx
