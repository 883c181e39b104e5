* Sampler clock load
.subckt clock_load clk vdd vss
* Seven samplers' clock pins: each a 4-fin tail NMOS and four 1-fin precharge PMOS (cells/sampler.sp)
Ntail vss clk vss vss nmos_lvt l=20n nfin=28 asej={aj(28)} adej={aj(28)} psej={pj(28)} pdej={pj(28)} $ 7 x 4 fins
Nprecharge vdd clk vdd vdd pmos_lvt l=20n nfin=28 asej={aj(28)} adej={aj(28)} psej={pj(28)} pdej={pj(28)} $ 7 x 4 x 1 fin
Cw_clk clk vss {7*0.15f*wire*cscale}
.ends clock_load
