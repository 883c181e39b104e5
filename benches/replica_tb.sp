Replica against the strobe fixed path

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Strobe: preamble low, four 8 GHz cycles, then an isolated pulse from 1.2 ns to 1.6 ns
Vstrobe strobe 0 pwl(0 0 400p 0 412p {vdd} 462.5p {vdd} 474.5p 0 525p 0 537p {vdd} 587.5p {vdd} 599.5p 0 650p 0 662p {vdd} 712.5p {vdd} 724.5p 0 775p 0 787p {vdd} 837.5p {vdd} 849.5p 0 1200p 0 1212p {vdd} 1600p {vdd} 1612p 0)

* Receiver output stand-in, an inverter pair
Ns1p strobeb strobe vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ns1n strobeb strobe vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ns2p in strobeb vdd vdd pmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Ns2n in strobeb vss vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Cw_strobeb strobeb vss {0.15f*wire*cscale}
Cw_in in vss {0.15f*wire*cscale}

* Gate controls through 100 ohm: reset, then arm once in the preamble
Vrst rst_source 0 pwl(0 {vdd} 100p {vdd} 112p 0)
Rrst rst_source rst 100
Vgate_en gate_en_source 0 pwl(0 0 200p 0 212p {vdd})
Rgate_en gate_en_source gate_en 100
Vclose close_source 0 0
Rclose close_source close 100

* DQ side
Xreplica in replica vdd vss dq_replica
Xdeskew_dq replica vss vss vss vss vss dq dqb vdd vss deskew
Xsampler_r clk_r dq dqb qr qbr vdd vss sampler
Xsampler_f clk_f dq dqb qf qbf vdd vss sampler

* Strobe side
Xdeskew_dqs in vss vss vss vss vss dqs dqsb vdd vss deskew
Xgate dqs gate_en close rst gated open vdd vss dqs_gate
Xdelay gated vss vss vss vss even odd vdd vss dqs_delay
Xpi even odd vss vss vss vss pi_out pi_outb vdd vss pi
Xbuffer pi_out clk_r clk_f vdd vss clk_buf

* Seven more sampler clocks a side, and the clock route
Nclk_r1p clk_r_load1 clk_r vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r1n clk_r_load1 clk_r vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r2p clk_r_load2 clk_r vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r2n clk_r_load2 clk_r vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r3p clk_r_load3 clk_r vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r3n clk_r_load3 clk_r vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r4p clk_r_load4 clk_r vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r4n clk_r_load4 clk_r vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r5p clk_r_load5 clk_r vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r5n clk_r_load5 clk_r vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r6p clk_r_load6 clk_r vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r6n clk_r_load6 clk_r vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r7p clk_r_load7 clk_r vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r7n clk_r_load7 clk_r vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f1p clk_f_load1 clk_f vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f1n clk_f_load1 clk_f vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f2p clk_f_load2 clk_f vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f2n clk_f_load2 clk_f vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f3p clk_f_load3 clk_f vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f3n clk_f_load3 clk_f vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f4p clk_f_load4 clk_f vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f4n clk_f_load4 clk_f vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f5p clk_f_load5 clk_f vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f5n clk_f_load5 clk_f vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f6p clk_f_load6 clk_f vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f6n clk_f_load6 clk_f vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f7p clk_f_load7 clk_f vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f7n clk_f_load7 clk_f vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Cw_clk_r_load1 clk_r_load1 vss {0.15f*wire*cscale}
Cw_clk_r_load2 clk_r_load2 vss {0.15f*wire*cscale}
Cw_clk_r_load3 clk_r_load3 vss {0.15f*wire*cscale}
Cw_clk_r_load4 clk_r_load4 vss {0.15f*wire*cscale}
Cw_clk_r_load5 clk_r_load5 vss {0.15f*wire*cscale}
Cw_clk_r_load6 clk_r_load6 vss {0.15f*wire*cscale}
Cw_clk_r_load7 clk_r_load7 vss {0.15f*wire*cscale}
Cw_clk_f_load1 clk_f_load1 vss {0.15f*wire*cscale}
Cw_clk_f_load2 clk_f_load2 vss {0.15f*wire*cscale}
Cw_clk_f_load3 clk_f_load3 vss {0.15f*wire*cscale}
Cw_clk_f_load4 clk_f_load4 vss {0.15f*wire*cscale}
Cw_clk_f_load5 clk_f_load5 vss {0.15f*wire*cscale}
Cw_clk_f_load6 clk_f_load6 vss {0.15f*wire*cscale}
Cw_clk_f_load7 clk_f_load7 vss {0.15f*wire*cscale}
Cw_clk_r_fanout clk_r vss {8*0.15f*wire*cscale}
Cw_clk_f_fanout clk_f vss {8*0.15f*wire*cscale}

* Divider clock input
Ndivp div_in clk_r vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndivn div_in clk_r vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Cw_div_in div_in vss {0.15f*wire*cscale}

* Isolated edges
.meas tran replica_rise trig v(in) val={vdd/2} td=1.1n rise=1 targ v(replica) val={vdd/2} td=1.1n rise=1
.meas tran replica_fall trig v(in) val={vdd/2} td=1.5n fall=1 targ v(replica) val={vdd/2} td=1.5n fall=1
.meas tran dq_rise trig v(in) val={vdd/2} td=1.1n rise=1 targ v(dq) val={vdd/2} td=1.1n rise=1
.meas tran dq_fall trig v(in) val={vdd/2} td=1.5n fall=1 targ v(dq) val={vdd/2} td=1.5n fall=1
.meas tran strobe_rise trig v(in) val={vdd/2} td=1.1n rise=1 targ v(clk_r) val={vdd/2} td=1.1n rise=1
.meas tran strobe_fall trig v(in) val={vdd/2} td=1.5n fall=1 targ v(clk_r) val={vdd/2} td=1.5n fall=1
.meas tran deskew_rise trig v(in) val={vdd/2} td=1.1n rise=1 targ v(dqs) val={vdd/2} td=1.1n rise=1
.meas tran deskew_fall trig v(in) val={vdd/2} td=1.5n fall=1 targ v(dqs) val={vdd/2} td=1.5n fall=1

* Figures in ps, the offset as strobe minus data
.meas tran replica_delay_ps param='(replica_rise+replica_fall)*0.5e12'
.meas tran strobe_fixed_delay_ps param='(strobe_rise+strobe_fall)*0.5e12'
.meas tran deskew_code0_delay_ps param='(deskew_rise+deskew_fall)*0.5e12'
.meas tran strobe_minus_replica_ps param='(strobe_rise+strobe_fall-replica_rise-replica_fall)*0.5e12'
.meas tran code0_offset_ps param='(strobe_rise+strobe_fall-dq_rise-dq_fall)*0.5e12'
.meas tran code0_offset_rise_ps param='(strobe_rise-dq_rise)*1e12'
.meas tran code0_offset_fall_ps param='(strobe_fall-dq_fall)*1e12'

* Start from zero because the operating point of the gate's MOS capacitors (drain, source
* and bulk on one rail) reports a singular matrix. The reset pulse sets every latch.
.control
tran 1p 2n uic
.endc

.end
