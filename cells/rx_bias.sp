* Receiver bias reference
.subckt rx_bias ibias vdd vss

* Beta multiplier core
Nref nbias nbias vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ unit side, about 8 uA a fin at tt
Nwide ibias nbias source vss nmos_lvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ 4x density ratio sets gm
Rset source vss {3.9k*rscale}

* PMOS mirror, ibias is the diode
Nmirror ibias ibias vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ receivers scale their tails from these 4 fins
Ncopy nbias ibias vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* Start-up kick
* The sense stage holds kick high while nbias is at 0 V, so Nkick pulls ibias down until the loop
* conducts. Once nbias reaches about 0.4 V the strong NMOS drops kick to ground and Nkick turns off.
Rpull kick vdd {100k*rscale} $ weak pull-up, 7 uA at most
Nsensen kick nbias vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nkick ibias kick vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* Wire load
Cw_ibias ibias vss {0.15f*wire*cscale}
Cw_nbias nbias vss {0.15f*wire*cscale}
Cw_source source vss {0.15f*wire*cscale}
Cw_kick kick vss {0.15f*wire*cscale}
.ends rx_bias
