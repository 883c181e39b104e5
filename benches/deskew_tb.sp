Deskew delay at stepped codes

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Data pattern: a 2-UI pulse, a 1-UI gap and a 1-UI pulse in every slot
* Each code holds for a 580 ps slot. The code bits change at the slot start and the first
* data edge follows 100 ps later, so the switch gates have settled when it arrives.
Vdata data 0 pwl(0 0 100p 0 112p {vdd} 225p {vdd} 237p 0 287.5p 0 299.5p {vdd} 350p {vdd} 362p 0 580p 0) r=0

* Input inverter pair, as the replica's output stage drives the deskew
Nd1p datab data vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nd1n datab data vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nd2p in datab vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nd2n in datab vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Cdatab datab vss {0.15f*wire*cscale}
Cin in vss {0.15f*wire*cscale}

* stimulus begin
* Written by kouread/blocks.py (python3 -m kouread.blocks decks); edit the generator
* Codes 0 to 31, one a slot, after a settling slot
* The run starts from zero, since the operating point of the samplers needs gmin stepping.
Vb0 b0 0 pwl(
+ 0 0 1155.0000p 0 1165.0000p {vdd} 1735.0000p {vdd} 1745.0000p 0 2315.0000p 0 2325.0000p {vdd} 2895.0000p {vdd}
+ 2905.0000p 0 3475.0000p 0 3485.0000p {vdd} 4055.0000p {vdd} 4065.0000p 0 4635.0000p 0 4645.0000p {vdd} 5215.0000p {vdd}
+ 5225.0000p 0 5795.0000p 0 5805.0000p {vdd} 6375.0000p {vdd} 6385.0000p 0 6955.0000p 0 6965.0000p {vdd} 7535.0000p {vdd}
+ 7545.0000p 0 8115.0000p 0 8125.0000p {vdd} 8695.0000p {vdd} 8705.0000p 0 9275.0000p 0 9285.0000p {vdd} 9855.0000p {vdd}
+ 9865.0000p 0 10435.0000p 0 10445.0000p {vdd} 11015.0000p {vdd} 11025.0000p 0 11595.0000p 0 11605.0000p {vdd} 12175.0000p {vdd}
+ 12185.0000p 0 12755.0000p 0 12765.0000p {vdd} 13335.0000p {vdd} 13345.0000p 0 13915.0000p 0 13925.0000p {vdd} 14495.0000p {vdd}
+ 14505.0000p 0 15075.0000p 0 15085.0000p {vdd} 15655.0000p {vdd} 15665.0000p 0 16235.0000p 0 16245.0000p {vdd} 16815.0000p {vdd}
+ 16825.0000p 0 17395.0000p 0 17405.0000p {vdd} 17975.0000p {vdd} 17985.0000p 0 18555.0000p 0 18565.0000p {vdd})
Vb1 b1 0 pwl(
+ 0 0 1735.0000p 0 1745.0000p {vdd} 2895.0000p {vdd} 2905.0000p 0 4055.0000p 0 4065.0000p {vdd} 5215.0000p {vdd}
+ 5225.0000p 0 6375.0000p 0 6385.0000p {vdd} 7535.0000p {vdd} 7545.0000p 0 8695.0000p 0 8705.0000p {vdd} 9855.0000p {vdd}
+ 9865.0000p 0 11015.0000p 0 11025.0000p {vdd} 12175.0000p {vdd} 12185.0000p 0 13335.0000p 0 13345.0000p {vdd} 14495.0000p {vdd}
+ 14505.0000p 0 15655.0000p 0 15665.0000p {vdd} 16815.0000p {vdd} 16825.0000p 0 17975.0000p 0 17985.0000p {vdd})
Vb2 b2 0 pwl(
+ 0 0 2895.0000p 0 2905.0000p {vdd} 5215.0000p {vdd} 5225.0000p 0 7535.0000p 0 7545.0000p {vdd} 9855.0000p {vdd}
+ 9865.0000p 0 12175.0000p 0 12185.0000p {vdd} 14495.0000p {vdd} 14505.0000p 0 16815.0000p 0 16825.0000p {vdd})
Vb3 b3 0 pwl(
+ 0 0 5215.0000p 0 5225.0000p {vdd} 9855.0000p {vdd} 9865.0000p 0 14495.0000p 0 14505.0000p {vdd})
Vb4 b4 0 pwl(
+ 0 0 9855.0000p 0 9865.0000p {vdd})
.tran 1p 19140p 0 1p uic
* stimulus end

* Code bits through a code driver each
Xb0 b0 code0 vdd vss code_drive
Xb1 b1 code1 vdd vss code_drive
Xb2 b2 code2 vdd vss code_drive
Xb3 b3 code3 vdd vss code_drive
Xb4 b4 code4 vdd vss code_drive

* Device under test
Xdut in code4 code3 code2 code1 code0 out outb vdd vss deskew

* Both samplers of the slice on the outputs, clocked on opposite phases
Vclk clksrc 0 pulse(0 {vdd} 20p 12p 12p 50.5p 125p)
Nc1p clkb clksrc vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nc1n clkb clksrc vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nc2p clk clkb vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nc2n clk clkb vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Cclkb clkb vss {0.15f*wire*cscale}
Cclk clk vss {0.15f*wire*cscale}
Xsr clk out outb qr qbr vdd vss sampler
Xsf clkb out outb qf qbf vdd vss sampler

* Newton tolerances of 0.1 mV and 1 nA: timing moves by under 0.1 ps, and each time point takes fewer iterations
.options vntol=1e-4 abstol=1e-9

.control
run
write deskew_tb.raw v(in) v(out) v(outb)
.endc

.end
