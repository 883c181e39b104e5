* Low-swing CTLE receiver
.subckt rx inp inn out outb ibias vdd vss

* Shared tail of the CTLE pair
* One tail feeds both sides through the degeneration, so its mismatch moves only the common mode.
Ntail st ibias vdd vdd pmos_lvt l=20n nfin=46 asej={aj(46)} adej={aj(46)} psej={pj(46)} pdej={pj(46)} $ 11.5x the bias diode: full current with only 0.19 V across it at ss_hot

* Input pair
Ninp ap inp sp vdd pmos_slvt l=20n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)} $ 48 fins: 1.8 mV offset sigma
Ninn an inn sn vdd pmos_slvt l=20n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)}

* Source degeneration
Rdegenp sp st {680*rscale} $ sets the peaking against DC
Rdegenn sn st {680*rscale}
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
* to it through Rtrip, so they cross where the inverters switch at every corner. Its one extra
* PMOS fin trims the duty error.
Ntripn trip trip vss vss nmos_slvt l=20n nfin=7 asej={aj(7)} adej={aj(7)} psej={pj(7)} pdej={pj(7)} $ first inverters' flavour and size, one PMOS fin more
Ntripp trip trip vdd vdd pmos_slvt l=20n nfin=10 asej={aj(10)} adej={aj(10)} psej={pj(10)} pdej={pj(10)}
Rtripp bp trip {1.8k*rscale} $ sets the gain-stage swing
Rtripn bn trip {1.8k*rscale}

* First inverters
Nfirstpn cp bn vss vss nmos_slvt l=20n nfin=7 asej={aj(7)} adej={aj(7)} psej={pj(7)} pdej={pj(7)} $ slvt 7:9: fast on the small swing at ss_hot, 7 fins to cut their share of the offset
Nfirstpp cp bn vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nfirstnn cn bp vss vss nmos_slvt l=20n nfin=7 asej={aj(7)} adej={aj(7)} psej={pj(7)} pdej={pj(7)}
Nfirstnp cn bp vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}

* Cross-coupled pair
* The weak inverters pull the two rails together at the crossing, so a common-mode error at bp and bn
* moves both edges the same way instead of stretching one phase.
Ncrosspn cp cn vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ two fins, under a third of the first inverter
Ncrosspp cp cn vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncrossnn cn cp vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncrossnp cn cp vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Output drivers
Noutn out cn vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Noutp out cn vdd vdd pmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)} $ 6:3 trimmed for duty error into 4+4 fins
Noutbn outb cp vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Noutbp outb cp vdd vdd pmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}

* Wire load
Cw_st st vss {0.15f*wire*cscale}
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
