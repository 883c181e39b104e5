* StrongARM sampler
.subckt sampler clk inp inn q qb vdd vss

* Data buffers
* The first inverter is small and drives an 8-fin second stage, so it sets most of the delay
* while the pair gates still see a sharp edge. That delay puts the sampling instant on the clock
* edge at the pins, matching the local clock buffer below, and both scale alike over the corners.
Nbufp1p datapb inp vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: small load on the deskew output, and the delay that centres the aperture
Nbufp1n datapb inp vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nbufp2p datap datapb vdd vdd pmos_lvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ 8 fins: sharp edge on the 8-fin pair gate
Nbufp2n datap datapb vss vss nmos_lvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nbufn1p datanb inn vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nbufn1n datanb inn vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nbufn2p datan datanb vdd vdd pmos_lvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nbufn2n datan datanb vss vss nmos_lvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}

* Local clock buffer
* The route's edge at the pin is 6 to 26 ps over the corners. The buffer turns it into one
* sharp edge on the tail and precharge gates, and only its first inverter loads the route.
Nck1p clkb clk vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ 4 fins: 8 fins on the route, as the pin had before the buffer
Nck1n clkb clk vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nck2p clki clkb vdd vdd pmos_slvt l=20n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)} $ 12 fins: a sharp edge on the 24 fins of tail and precharge gate
Nck2n clki clkb vss vss nmos_slvt l=20n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)}

* Tail and input pair
Ntail tail clki vss vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ 16 fins: twice the pair, so the tail switch takes little of the pair's gate drive
Npairp xp datap tail vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ 8 fins: SLVT carries 1.5 times the LVT current per fin at 0.4 V of gate drive at ss_hot
Npairn xn datan tail vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ 8 fins: matches Npairp

* Cross-coupled pair
Nlatchnp outn outp xp vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)} $ 6 fins: regeneration, where 8 fins gave no narrower aperture at ss_hot
Nlatchnn outp outn xn vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Nlatchpp outn outp vdd vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)} $ 6 fins: pulls the losing side back up before the SR latch reads it
Nlatchpn outp outn vdd vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}

* Precharge while clk is low
Nprep outn clki vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: restores the wider latch and pair nodes in half a period
Npren outp clki vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nprexp xp clki vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nprexn xn clki vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* NAND SR latch, set by outn falling
* When the data turns just after the edge, the winning output can stall half way down while
* the pair device under it turns off. The input PMOS are wide, so the latch still switches on
* that partial swing before the precharge, rather than switching and falling back.
Nsetp1 latched outn vdd vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)} $ 6 fins: switches the latch on a half-swing outn
Nsetp2 latched qb vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: holds the state, since the output buffer carries the load
Nsetn1 latched outn setmid vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: stack stays weaker than Nsetp1
Nsetn2 setmid qb vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nresetp1 qb outp vdd vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)} $ 6 fins: as Nsetp1
Nresetp2 qb latched vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nresetn1 qb outp resetmid vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nresetn2 resetmid latched vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Output buffer
* The buffer delays q by about 25 ps at ss_hot with doubled wire and 10 ps at ff_cold. The demux phases arrive
* late by the phase route, and this puts them back near the middle of dr and df.
Noutap latchedb latched vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: light on the SR latch
Noutan latchedb latched vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Noutbp q latchedb vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: four demux flop inputs and their wire
Noutbn q latchedb vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Wire load
Cw_datapb datapb vss {0.15f*wire*cscale}
Cw_datap datap vss {0.15f*wire*cscale}
Cw_datanb datanb vss {0.15f*wire*cscale}
Cw_datan datan vss {0.15f*wire*cscale}
Cw_clkb clkb vss {0.15f*wire*cscale}
Cw_clki clki vss {0.15f*wire*cscale}
Cw_tail tail vss {0.15f*wire*cscale}
Cw_xp xp vss {0.15f*wire*cscale}
Cw_xn xn vss {0.15f*wire*cscale}
Cw_outn outn vss {0.15f*wire*cscale}
Cw_outp outp vss {0.15f*wire*cscale}
Cw_setmid setmid vss {0.15f*wire*cscale}
Cw_resetmid resetmid vss {0.15f*wire*cscale}
Cw_latched latched vss {0.15f*wire*cscale}
Cw_latchedb latchedb vss {0.15f*wire*cscale}
Cw_q q vss {0.15f*wire*cscale}
Cw_qb qb vss {0.15f*wire*cscale}
.ends sampler
