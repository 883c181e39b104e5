* Code bit driver
.subckt code_drive in out vdd vss
* 2 fins: a static code line, edge rate is not critical
Nip1 mid in vdd vdd pmos_rvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nin1 mid in vss vss nmos_rvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
* 4 fins: drives a decoder fan-out of a few gates
Nip2 out mid vdd vdd pmos_rvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nin2 out mid vss vss nmos_rvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Cw_mid mid vss {0.15f*wire*cscale}
Cw_out out vss {0.15f*wire*cscale}
.ends code_drive
