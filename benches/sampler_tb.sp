Sampler setup, hold and clock load

* Supply and clock source
Vdd vdd 0 {vdd}
* Rising source edges cross mid-rail at 100 ps and 300 ps.
Vclk clksrc 0 pulse(0 {vdd} 94p 12p 12p 88p 200p)

* Inverter, 4 fins
.subckt inv4 in out vdd
Nip out in vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nin out in 0 0 nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
.ends inv4

* One sampler with its own clock and data drivers
* The data sources are inverted because one inverter stands between them and the pins.
* q carries four demux flop inputs (taken as a 4-fin inverter) and qb one.
.subckt case clksrc vdd params: rise=0 fall=1
Xck1 clksrc ckmid vdd inv4
Xck2 ckmid clk vdd inv4
Vpsrc psrc 0 pwl(0 {vdd} {rise-5p} {vdd} {rise+5p} 0 {fall-5p} 0 {fall+5p} {vdd})
Vnsrc nsrc 0 pwl(0 0 {rise-5p} 0 {rise+5p} {vdd} {fall-5p} {vdd} {fall+5p} 0)
Xdp psrc inp vdd inv4
Xdn nsrc inn vdd inv4
Xdut clk inp inn q qb vdd 0 sampler
Xlq q qload vdd inv4
Nlqbp qbload qb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nlqbn qbload qb 0 0 nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
.ends case

* Reference: data rises 60 ps ahead of the second edge
Xref clksrc vdd case rise=240p fall=1

* Setup cases: data rises near the second edge, q must rise
Xs0 clksrc vdd case rise=296.0p fall=1
Xs1 clksrc vdd case rise=296.5p fall=1
Xs2 clksrc vdd case rise=297.0p fall=1
Xs3 clksrc vdd case rise=297.5p fall=1
Xs4 clksrc vdd case rise=298.0p fall=1
Xs5 clksrc vdd case rise=298.5p fall=1
Xs6 clksrc vdd case rise=299.0p fall=1
Xs7 clksrc vdd case rise=299.5p fall=1
Xs8 clksrc vdd case rise=300.0p fall=1
Xs9 clksrc vdd case rise=300.5p fall=1
Xs10 clksrc vdd case rise=301.0p fall=1
Xs11 clksrc vdd case rise=301.5p fall=1
Xs12 clksrc vdd case rise=302.0p fall=1
Xs13 clksrc vdd case rise=302.5p fall=1
Xs14 clksrc vdd case rise=303.0p fall=1
Xs15 clksrc vdd case rise=303.5p fall=1
Xs16 clksrc vdd case rise=304.0p fall=1
Xs17 clksrc vdd case rise=304.5p fall=1
Xs18 clksrc vdd case rise=305.0p fall=1
Xs19 clksrc vdd case rise=305.5p fall=1
Xs20 clksrc vdd case rise=306.0p fall=1
Xs21 clksrc vdd case rise=306.5p fall=1
Xs22 clksrc vdd case rise=307.0p fall=1
Xs23 clksrc vdd case rise=307.5p fall=1
Xs24 clksrc vdd case rise=308.0p fall=1

* Hold cases: data is high at the second edge and falls near it, q must rise
Xh0 clksrc vdd case rise=240p fall=296.0p
Xh1 clksrc vdd case rise=240p fall=296.5p
Xh2 clksrc vdd case rise=240p fall=297.0p
Xh3 clksrc vdd case rise=240p fall=297.5p
Xh4 clksrc vdd case rise=240p fall=298.0p
Xh5 clksrc vdd case rise=240p fall=298.5p
Xh6 clksrc vdd case rise=240p fall=299.0p
Xh7 clksrc vdd case rise=240p fall=299.5p
Xh8 clksrc vdd case rise=240p fall=300.0p
Xh9 clksrc vdd case rise=240p fall=300.5p
Xh10 clksrc vdd case rise=240p fall=301.0p
Xh11 clksrc vdd case rise=240p fall=301.5p
Xh12 clksrc vdd case rise=240p fall=302.0p
Xh13 clksrc vdd case rise=240p fall=302.5p
Xh14 clksrc vdd case rise=240p fall=303.0p
Xh15 clksrc vdd case rise=240p fall=303.5p
Xh16 clksrc vdd case rise=240p fall=304.0p
Xh17 clksrc vdd case rise=240p fall=304.5p
Xh18 clksrc vdd case rise=240p fall=305.0p
Xh19 clksrc vdd case rise=240p fall=305.5p
Xh20 clksrc vdd case rise=240p fall=306.0p
Xh21 clksrc vdd case rise=240p fall=306.5p
Xh22 clksrc vdd case rise=240p fall=307.0p
Xh23 clksrc vdd case rise=240p fall=307.5p
Xh24 clksrc vdd case rise=240p fall=308.0p

* Clock pin charge of one sampler
Xcka clksrc ckamid vdd inv4
Xckb ckamid ckdrv vdd inv4
Vclkpin ckdrv ckpin 0
Xcap ckpin vdd 0 qc qcb vdd 0 sampler

.option rshunt=1e12
* Start from zero, the latches leave the operating point nearly singular at ss_cold.
.tran 0.25p 470p uic
.control
run

* Clock and data path delays
meas tran supply find v(vdd) at=10p
let half = supply/2
* Find the second edge from 250 ps, because the start from zero can kick the clock pin past
* mid-rail in the first picoseconds.
meas tran tclk when v(xref.clk)=$&half rise=1 from=250p
meas tran tdata when v(xref.inp)=v(xref.inn) cross=1 from=200p
meas tran tqref when v(xref.q)=$&half rise=1 from=300p
let sampler_clk_q_ps = (tqref - tclk)*1e12
let areaw = 160e-12

* Area under q after the source edge
* The window is 160 ps, so a case whose q never switches reads as more than twice the
* reference clock to q, which the local clock buffer and output buffer put near 45 ps at ss.
meas tran aref integ v(xref.q) from=300p to=460p
meas tran as0 integ v(xs0.q) from=300p to=460p
meas tran as1 integ v(xs1.q) from=300p to=460p
meas tran as2 integ v(xs2.q) from=300p to=460p
meas tran as3 integ v(xs3.q) from=300p to=460p
meas tran as4 integ v(xs4.q) from=300p to=460p
meas tran as5 integ v(xs5.q) from=300p to=460p
meas tran as6 integ v(xs6.q) from=300p to=460p
meas tran as7 integ v(xs7.q) from=300p to=460p
meas tran as8 integ v(xs8.q) from=300p to=460p
meas tran as9 integ v(xs9.q) from=300p to=460p
meas tran as10 integ v(xs10.q) from=300p to=460p
meas tran as11 integ v(xs11.q) from=300p to=460p
meas tran as12 integ v(xs12.q) from=300p to=460p
meas tran as13 integ v(xs13.q) from=300p to=460p
meas tran as14 integ v(xs14.q) from=300p to=460p
meas tran as15 integ v(xs15.q) from=300p to=460p
meas tran as16 integ v(xs16.q) from=300p to=460p
meas tran as17 integ v(xs17.q) from=300p to=460p
meas tran as18 integ v(xs18.q) from=300p to=460p
meas tran as19 integ v(xs19.q) from=300p to=460p
meas tran as20 integ v(xs20.q) from=300p to=460p
meas tran as21 integ v(xs21.q) from=300p to=460p
meas tran as22 integ v(xs22.q) from=300p to=460p
meas tran as23 integ v(xs23.q) from=300p to=460p
meas tran as24 integ v(xs24.q) from=300p to=460p
meas tran ah0 integ v(xh0.q) from=300p to=460p
meas tran ah1 integ v(xh1.q) from=300p to=460p
meas tran ah2 integ v(xh2.q) from=300p to=460p
meas tran ah3 integ v(xh3.q) from=300p to=460p
meas tran ah4 integ v(xh4.q) from=300p to=460p
meas tran ah5 integ v(xh5.q) from=300p to=460p
meas tran ah6 integ v(xh6.q) from=300p to=460p
meas tran ah7 integ v(xh7.q) from=300p to=460p
meas tran ah8 integ v(xh8.q) from=300p to=460p
meas tran ah9 integ v(xh9.q) from=300p to=460p
meas tran ah10 integ v(xh10.q) from=300p to=460p
meas tran ah11 integ v(xh11.q) from=300p to=460p
meas tran ah12 integ v(xh12.q) from=300p to=460p
meas tran ah13 integ v(xh13.q) from=300p to=460p
meas tran ah14 integ v(xh14.q) from=300p to=460p
meas tran ah15 integ v(xh15.q) from=300p to=460p
meas tran ah16 integ v(xh16.q) from=300p to=460p
meas tran ah17 integ v(xh17.q) from=300p to=460p
meas tran ah18 integ v(xh18.q) from=300p to=460p
meas tran ah19 integ v(xh19.q) from=300p to=460p
meas tran ah20 integ v(xh20.q) from=300p to=460p
meas tran ah21 integ v(xh21.q) from=300p to=460p
meas tran ah22 integ v(xh22.q) from=300p to=460p
meas tran ah23 integ v(xh23.q) from=300p to=460p
meas tran ah24 integ v(xh24.q) from=300p to=460p

* Clock pin charge on the rising edge
meas tran qclk integ i(vclkpin) from=280p to=360p
let sampler_clk_cin_ff = qclk/supply*1e15

* Area delays from the clock pin
let chain = tclk - 300e-12
let skew = (tdata - 240e-12) - chain
let dref = areaw - aref/supply - chain
let ds0 = areaw - as0/supply - chain
let ds1 = areaw - as1/supply - chain
let ds2 = areaw - as2/supply - chain
let ds3 = areaw - as3/supply - chain
let ds4 = areaw - as4/supply - chain
let ds5 = areaw - as5/supply - chain
let ds6 = areaw - as6/supply - chain
let ds7 = areaw - as7/supply - chain
let ds8 = areaw - as8/supply - chain
let ds9 = areaw - as9/supply - chain
let ds10 = areaw - as10/supply - chain
let ds11 = areaw - as11/supply - chain
let ds12 = areaw - as12/supply - chain
let ds13 = areaw - as13/supply - chain
let ds14 = areaw - as14/supply - chain
let ds15 = areaw - as15/supply - chain
let ds16 = areaw - as16/supply - chain
let ds17 = areaw - as17/supply - chain
let ds18 = areaw - as18/supply - chain
let ds19 = areaw - as19/supply - chain
let ds20 = areaw - as20/supply - chain
let ds21 = areaw - as21/supply - chain
let ds22 = areaw - as22/supply - chain
let ds23 = areaw - as23/supply - chain
let ds24 = areaw - as24/supply - chain
let dh0 = areaw - ah0/supply - chain
let dh1 = areaw - ah1/supply - chain
let dh2 = areaw - ah2/supply - chain
let dh3 = areaw - ah3/supply - chain
let dh4 = areaw - ah4/supply - chain
let dh5 = areaw - ah5/supply - chain
let dh6 = areaw - ah6/supply - chain
let dh7 = areaw - ah7/supply - chain
let dh8 = areaw - ah8/supply - chain
let dh9 = areaw - ah9/supply - chain
let dh10 = areaw - ah10/supply - chain
let dh11 = areaw - ah11/supply - chain
let dh12 = areaw - ah12/supply - chain
let dh13 = areaw - ah13/supply - chain
let dh14 = areaw - ah14/supply - chain
let dh15 = areaw - ah15/supply - chain
let dh16 = areaw - ah16/supply - chain
let dh17 = areaw - ah17/supply - chain
let dh18 = areaw - ah18/supply - chain
let dh19 = areaw - ah19/supply - chain
let dh20 = areaw - ah20/supply - chain
let dh21 = areaw - ah21/supply - chain
let dh22 = areaw - ah22/supply - chain
let dh23 = areaw - ah23/supply - chain
let dh24 = areaw - ah24/supply - chain

* Count passing cases
* A case fails when q misses its value or its clk-to-q more than doubles.
let failmark = 2*dref
let setup_ok = (ds0 le failmark) + (ds1 le failmark) + (ds2 le failmark) + (ds3 le failmark) + (ds4 le failmark) + (ds5 le failmark) + (ds6 le failmark) + (ds7 le failmark) + (ds8 le failmark) + (ds9 le failmark) + (ds10 le failmark) + (ds11 le failmark) + (ds12 le failmark) + (ds13 le failmark) + (ds14 le failmark) + (ds15 le failmark) + (ds16 le failmark) + (ds17 le failmark) + (ds18 le failmark) + (ds19 le failmark) + (ds20 le failmark) + (ds21 le failmark) + (ds22 le failmark) + (ds23 le failmark) + (ds24 le failmark)
let hold_ok = (dh0 le failmark) + (dh1 le failmark) + (dh2 le failmark) + (dh3 le failmark) + (dh4 le failmark) + (dh5 le failmark) + (dh6 le failmark) + (dh7 le failmark) + (dh8 le failmark) + (dh9 le failmark) + (dh10 le failmark) + (dh11 le failmark) + (dh12 le failmark) + (dh13 le failmark) + (dh14 le failmark) + (dh15 le failmark) + (dh16 le failmark) + (dh17 le failmark) + (dh18 le failmark) + (dh19 le failmark) + (dh20 le failmark) + (dh21 le failmark) + (dh22 le failmark) + (dh23 le failmark) + (dh24 le failmark)

* Setup is the lead of the latest passing data edge, hold the lag of the earliest
let sampler_setup_ps = -(-4.0 + (setup_ok - 1)*0.5) - skew*1e12
let sampler_hold_ps = -4.0 + (25 - hold_ok)*0.5 + skew*1e12
let sampler_ctoq_area_ps = dref*1e12
print sampler_clk_q_ps sampler_setup_ps sampler_hold_ps sampler_clk_cin_ff
print sampler_ctoq_area_ps setup_ok hold_ok
echo clk-to-q area delays of the setup and hold cases
print ds0 dh0
print ds1 dh1
print ds2 dh2
print ds3 dh3
print ds4 dh4
print ds5 dh5
print ds6 dh6
print ds7 dh7
print ds8 dh8
print ds9 dh9
print ds10 dh10
print ds11 dh11
print ds12 dh12
print ds13 dh13
print ds14 dh14
print ds15 dh15
print ds16 dh16
print ds17 dh17
print ds18 dh18
print ds19 dh19
print ds20 dh20
print ds21 dh21
print ds22 dh22
print ds23 dh23
print ds24 dh24
.endc
.end
