Deskew code sweep

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Data pattern: a 2-UI pulse, a 1-UI gap and a 1-UI pulse in every slot
* Each code holds for a 580 ps slot. The code bits change at the slot start and the first
* data edge follows 100 ps later, so the switch gates have settled when it arrives.
Vdata data 0 pwl(0 0 100p 0 112p {vdd} 225p {vdd} 237p 0 287.5p 0 299.5p {vdd} 350p {vdd} 362p 0 580p 0) r=0

* Input inverter pair
Nd1p datab data vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nd1n datab data vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nd2p in datab vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nd2n in datab vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Cdatab datab vss {0.15f*wire*cscale}
Cin in vss {0.15f*wire*cscale}

* Code counter, one bit per source, through code drivers
Vb0 b0 0 pulse(0 {vdd} 580p 10p 10p 570p 1160p)
Vb1 b1 0 pulse(0 {vdd} 1160p 10p 10p 1150p 2320p)
Vb2 b2 0 pulse(0 {vdd} 2320p 10p 10p 2310p 4640p)
Vb3 b3 0 pulse(0 {vdd} 4640p 10p 10p 4630p 9280p)
Vb4 b4 0 pulse(0 {vdd} 9280p 10p 10p 9270p 18560p)
Xb0 b0 code0 vdd vss code_drive
Xb1 b1 code1 vdd vss code_drive
Xb2 b2 code2 vdd vss code_drive
Xb3 b3 code3 vdd vss code_drive
Xb4 b4 code4 vdd vss code_drive

* Device under test
Xdut in code4 code3 code2 code1 code0 out outb vdd vss deskew

* Sampler load, one input on each output
Vclk clksrc 0 pulse(0 {vdd} 20p 12p 12p 50.5p 125p)
Nc1p clkb clksrc vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nc1n clkb clksrc vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nc2p clk clkb vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nc2n clk clkb vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Cclkb clkb vss {0.15f*wire*cscale}
Cclk clk vss {0.15f*wire*cscale}
Xsr clk out outb qr qbr vdd vss sampler

* Code 0 and code 31, first data edge
.meas tran delay_code0 trig v(in) val={vdd/2} rise=1 targ v(out) val={vdd/2} rise=1
.meas tran delay_code31 trig v(in) val={vdd/2} rise=63 targ v(out) val={vdd/2} rise=63

.control
tran 1p 18.56n
write deskew_tb.raw v(in) v(out) v(outb)
.endc

.end
