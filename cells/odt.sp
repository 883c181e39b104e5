* On-die termination
.subckt odt pad en vss

R1 pad mid {36.8*rscale}

* Switch, 1544 fins: 8 percent of the 40 ohm at tt
Nsw1 mid en vss vss nmos_slvt l=20n nfin=193 asej={aj(193)} adej={aj(193)} psej={pj(193)} pdej={pj(193)}
Nsw2 mid en vss vss nmos_slvt l=20n nfin=193 asej={aj(193)} adej={aj(193)} psej={pj(193)} pdej={pj(193)}
Nsw3 mid en vss vss nmos_slvt l=20n nfin=193 asej={aj(193)} adej={aj(193)} psej={pj(193)} pdej={pj(193)}
Nsw4 mid en vss vss nmos_slvt l=20n nfin=193 asej={aj(193)} adej={aj(193)} psej={pj(193)} pdej={pj(193)}
Nsw5 mid en vss vss nmos_slvt l=20n nfin=193 asej={aj(193)} adej={aj(193)} psej={pj(193)} pdej={pj(193)}
Nsw6 mid en vss vss nmos_slvt l=20n nfin=193 asej={aj(193)} adej={aj(193)} psej={pj(193)} pdej={pj(193)}
Nsw7 mid en vss vss nmos_slvt l=20n nfin=193 asej={aj(193)} adej={aj(193)} psej={pj(193)} pdej={pj(193)}
Nsw8 mid en vss vss nmos_slvt l=20n nfin=193 asej={aj(193)} adej={aj(193)} psej={pj(193)} pdej={pj(193)}

Cw_mid mid vss {0.15f*wire*cscale}
.ends odt
