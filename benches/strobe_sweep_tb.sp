* Strobe code sweep

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Clock source through an inverter pair
Vclk clk_src 0 pulse(0 {vdd} 20p 12p 12p 50.5p 125p)
Nclk1p clk_mid clk_src vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk1n clk_mid clk_src vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk2p in clk_mid vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk2n in clk_mid vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Cw_clk_mid clk_mid vss {0.15f*wire*cscale}
Cw_in in vss {0.15f*wire*cscale}

* Code bit drivers
* Code i holds from 1095p + i*375p for three clock cycles and changes while in is low.
* Three cycles let the last clk_r edge of each code pass the mux and interpolator after
* the selects settle, even at ss where the path is longer than two periods.
.subckt sweep_driver src line vdd vss
Rsrc src soft {1k*rscale}
Nap mid soft vdd vdd pmos_rvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nan mid soft vss vss nmos_rvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nbp line mid vdd vdd pmos_rvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nbn line mid vss vss nmos_rvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Cw_mid mid vss {0.15f*wire*cscale}
.ends sweep_driver
Vp0 p0_src 0 pulse(0 {vdd} 1470p 20p 20p 355p 750p)
Xp0 p0_src p0 vdd vss sweep_driver
Vp1 p1_src 0 pulse(0 {vdd} 1845p 20p 20p 730p 1500p)
Xp1 p1_src p1 vdd vss sweep_driver
Vp2 p2_src 0 pulse(0 {vdd} 2595p 20p 20p 1480p 3000p)
Xp2 p2_src p2 vdd vss sweep_driver
Vt0 t0_src 0 pulse(0 {vdd} 4095p 20p 20p 2980p 6000p)
Xt0 t0_src t0 vdd vss sweep_driver
Vt1 t1_src 0 pulse(0 {vdd} 7095p 20p 20p 5980p 12000p)
Xt1 t1_src t1 vdd vss sweep_driver
Vt2 t2_src 0 pulse(0 {vdd} 13095p 20p 20p 11980p 24000p)
Xt2 t2_src t2 vdd vss sweep_driver
Vt3 t3_src 0 pulse(0 {vdd} 25095p 20p 20p 23980p 48000p)
Xt3 t3_src t3 vdd vss sweep_driver

* Strobe path, code[6:3] = t3..t0 and code[2:0] = p2..p0
Xdelay in t3 t2 t1 t0 out_even out_odd vdd vss dqs_delay
Xpi out_even out_odd t0 p2 p1 p0 pi_out pi_outb vdd vss pi
Xbuf pi_out trunk_r trunk_f vdd vss clk_buf

* Byte routes of both sampler clocks, every slice's clock pin on them
Xroute_r trunk_f clk_r_near clk_r vdd vss clock_load
Xroute_f trunk_r clk_f_near clk_f vdd vss clock_load
Xpin_r clk_r vdd vss clock_pin
Xpin_f clk_f vdd vss clock_pin
* Divider clock input
Ndivp div_in trunk_r vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndivn div_in trunk_r vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Cw_div_in div_in vss {0.15f*wire*cscale}

* Start from zero volts because gmin stepping at the operating point reports a singular matrix
* on the off transistor stacks, and the runner rejects any log that says so.
.tran 1p 49245p uic

* Newton tolerances of 0.1 mV and 1 nA: timing moves by under 0.1 ps, and each time point takes fewer iterations
.options vntol=1e-4 abstol=1e-9

.control
run
write strobe_sweep_tb.raw v(in) v(out_even) v(out_odd) v(pi_out) v(clk_r) v(clk_f)
.endc
.end
