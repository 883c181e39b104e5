* Strobe gate testbench

Vdd vdd 0 {vdd}

* Strobe from the receiver
* Burst A follows a mid-rail idle and burst B a toggling one, and B's idle goes on toggling
* after close while gate_en is still high. Burst C stops after 10 cycles, so close never
* fires, and the strobe toggles again across its falling gate_en. Burst D must still open in
* its preamble and pass 16 edges.
Vstrobe strobe_source 0 pwl(0.0000n {vdd/2} 1.9500n {vdd/2} 1.9620n 0 2.5000n 0 2.5120n {vdd} 2.5625n {vdd} 2.5745n 0 2.6250n 0 2.6370n {vdd} 2.6875n {vdd} 2.6995n 0 2.7500n 0 2.7620n {vdd} 2.8125n {vdd} 2.8245n 0 2.8750n 0 2.8870n {vdd} 2.9375n {vdd} 2.9495n 0 3.0000n 0 3.0120n {vdd} 3.0625n {vdd} 3.0745n 0 3.1250n 0 3.1370n {vdd} 3.1875n {vdd} 3.1995n 0 3.2500n 0 3.2620n {vdd} 3.3125n {vdd} 3.3245n 0 3.3750n 0 3.3870n {vdd} 3.4375n {vdd} 3.4495n 0 3.5000n 0 3.5120n {vdd} 3.5625n {vdd} 3.5745n 0 3.6250n 0 3.6370n {vdd} 3.6875n {vdd} 3.6995n 0 3.7500n 0 3.7620n {vdd} 3.8125n {vdd} 3.8245n 0 3.8750n 0 3.8870n {vdd} 3.9375n {vdd} 3.9495n 0 4.0000n 0 4.0120n {vdd} 4.0625n {vdd} 4.0745n 0 4.1250n 0 4.1370n {vdd} 4.1875n {vdd} 4.1995n 0 4.2500n 0 4.2620n {vdd} 4.3125n {vdd} 4.3245n 0 4.3750n 0 4.3870n {vdd} 4.4375n {vdd} 4.4495n 0 4.6250n 0 4.6370n {vdd/2} 6.2000n {vdd/2} 6.2120n 0 6.3100n 0 6.3220n {vdd} 6.5200n {vdd} 6.5320n 0 6.5800n 0 6.5920n {vdd} 6.8300n {vdd} 6.8420n 0 7.0700n 0 7.0820n {vdd} 7.1200n {vdd} 7.1320n 0 7.3600n 0 7.3720n {vdd} 7.6100n {vdd} 7.6220n 0 7.6900n 0 7.7020n {vdd} 7.8800n {vdd} 7.8920n 0 8.5000n 0 8.5120n {vdd} 8.5625n {vdd} 8.5745n 0 8.6250n 0 8.6370n {vdd} 8.6875n {vdd} 8.6995n 0 8.7500n 0 8.7620n {vdd} 8.8125n {vdd} 8.8245n 0 8.8750n 0 8.8870n {vdd} 8.9375n {vdd} 8.9495n 0 9.0000n 0 9.0120n {vdd} 9.0625n {vdd} 9.0745n 0 9.1250n 0 9.1370n {vdd} 9.1875n {vdd} 9.1995n 0 9.2500n 0 9.2620n {vdd} 9.3125n {vdd} 9.3245n 0 9.3750n 0 9.3870n {vdd} 9.4375n {vdd} 9.4495n 0 9.5000n 0 9.5120n {vdd} 9.5625n {vdd} 9.5745n 0 9.6250n 0 9.6370n {vdd} 9.6875n {vdd} 9.6995n 0 9.7500n 0 9.7620n {vdd} 9.8125n {vdd} 9.8245n 0 9.8750n 0 9.8870n {vdd} 9.9375n {vdd} 9.9495n 0 10.0000n 0 10.0120n {vdd} 10.0625n {vdd} 10.0745n 0 10.1250n 0 10.1370n {vdd} 10.1875n {vdd} 10.1995n 0 10.2500n 0 10.2620n {vdd} 10.3125n {vdd} 10.3245n 0 10.3750n 0 10.3870n {vdd} 10.4375n {vdd} 10.4495n 0 10.7100n 0 10.7220n {vdd} 10.7800n {vdd} 10.7920n 0 10.8600n 0 10.8720n {vdd} 11.0300n {vdd} 11.0420n 0 11.0900n 0 11.1020n {vdd} 11.3100n {vdd} 11.3220n 0 11.4200n 0 11.4320n {vdd} 11.4700n {vdd} 11.4820n 0 11.7200n 0 11.7320n {vdd} 11.9500n {vdd} 11.9620n 0 12.0400n 0 12.0520n {vdd} 12.1100n {vdd} 12.1220n 0 12.2900n 0 12.3020n {vdd} 12.3600n {vdd} 12.3720n 0 12.5300n 0 12.5420n {vdd} 12.6900n {vdd} 12.7020n 0 12.7400n 0 12.7520n {vdd} 12.9700n {vdd} 12.9820n 0 13.0500n 0 13.0620n {vdd} 13.2200n {vdd} 13.2320n 0 13.4800n 0 13.4920n {vdd} 13.5500n {vdd} 13.5620n 0 13.8100n 0 13.8220n {vdd} 13.9000n {vdd} 13.9120n 0 14.5000n 0 14.5120n {vdd} 14.5625n {vdd} 14.5745n 0 14.6250n 0 14.6370n {vdd} 14.6875n {vdd} 14.6995n 0 14.7500n 0 14.7620n {vdd} 14.8125n {vdd} 14.8245n 0 14.8750n 0 14.8870n {vdd} 14.9375n {vdd} 14.9495n 0 15.0000n 0 15.0120n {vdd} 15.0625n {vdd} 15.0745n 0 15.1250n 0 15.1370n {vdd} 15.1875n {vdd} 15.1995n 0 15.2500n 0 15.2620n {vdd} 15.3125n {vdd} 15.3245n 0 15.3750n 0 15.3870n {vdd} 15.4375n {vdd} 15.4495n 0 15.5000n 0 15.5120n {vdd} 15.5625n {vdd} 15.5745n 0 15.6250n 0 15.6370n {vdd} 15.6875n {vdd} 15.6995n 0 15.8750n 0 15.8870n {vdd/2} 17.6000n {vdd/2} 17.6120n 0 17.7100n 0 17.7220n {vdd} 17.7800n {vdd} 17.7920n 0 17.8600n 0 17.8720n {vdd} 18.0300n {vdd} 18.0420n 0 18.0900n 0 18.1020n {vdd} 18.3100n {vdd} 18.3220n 0 18.4200n 0 18.4320n {vdd} 18.4700n {vdd} 18.4820n 0 18.7200n 0 18.7320n {vdd} 18.9500n {vdd} 18.9620n 0 19.0400n 0 19.0520n {vdd} 19.1100n {vdd} 19.1220n 0 19.2900n 0 19.3020n {vdd} 19.3600n {vdd} 19.3720n 0 19.5300n 0 19.5420n {vdd} 19.6900n {vdd} 19.7020n 0 19.7400n 0 19.7520n {vdd} 19.8200n {vdd} 19.8320n 0 20.5000n 0 20.5120n {vdd} 20.5625n {vdd} 20.5745n 0 20.6250n 0 20.6370n {vdd} 20.6875n {vdd} 20.6995n 0 20.7500n 0 20.7620n {vdd} 20.8125n {vdd} 20.8245n 0 20.8750n 0 20.8870n {vdd} 20.9375n {vdd} 20.9495n 0 21.0000n 0 21.0120n {vdd} 21.0625n {vdd} 21.0745n 0 21.1250n 0 21.1370n {vdd} 21.1875n {vdd} 21.1995n 0 21.2500n 0 21.2620n {vdd} 21.3125n {vdd} 21.3245n 0 21.3750n 0 21.3870n {vdd} 21.4375n {vdd} 21.4495n 0 21.5000n 0 21.5120n {vdd} 21.5625n {vdd} 21.5745n 0 21.6250n 0 21.6370n {vdd} 21.6875n {vdd} 21.6995n 0 21.7500n 0 21.7620n {vdd} 21.8125n {vdd} 21.8245n 0 21.8750n 0 21.8870n {vdd} 21.9375n {vdd} 21.9495n 0 22.0000n 0 22.0120n {vdd} 22.0625n {vdd} 22.0745n 0 22.1250n 0 22.1370n {vdd} 22.1875n {vdd} 22.1995n 0 22.2500n 0 22.2620n {vdd} 22.3125n {vdd} 22.3245n 0 22.3750n 0 22.3870n {vdd} 22.4375n {vdd} 22.4495n 0 22.6250n 0 22.6370n {vdd/2})
Rstrobe strobe_source strobe 100

* Read requests on the 2 ns grid, two clk cycles each, one read every 6 ns
Vrequest request_source 0 pwl(0.0000n 0 2.0000n 0 2.0120n {vdd} 6.0000n {vdd} 6.0120n 0 8.0000n 0 8.0120n {vdd} 12.0000n {vdd} 12.0120n 0 14.0000n 0 14.0120n {vdd} 18.0000n {vdd} 18.0120n 0 20.0000n 0 20.0120n {vdd} 24.0000n {vdd} 24.0120n 0)
Rrequest request_source request_a 100
Npr1 request_b request_a vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnr1 request_b request_a 0 0 nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npr2 request request_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnr2 request request_b 0 0 nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Gate delay at code 1
Rcode0 vdd code0 100
Rcode1 0 code1 100
Rcode2 0 code2 100
Rcode3 0 code3 100
Xdelay request code3 code2 code1 code0 gate_en vdd 0 gate_delay

* Close 100 ps after the 16th falling edge of bursts A, B and D, as clk_div gives it
Vclose close_source 0 pwl(0.0000n 0 4.5375n 0 4.5495n {vdd} 4.5875n {vdd} 4.5995n 0 10.5375n 0 10.5495n {vdd} 10.5875n {vdd} 10.5995n 0 22.5375n 0 22.5495n {vdd} 22.5875n {vdd} 22.5995n 0)
Rclose close_source close_a 100
Npc1 close_b close_a vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnc1 close_b close_a 0 0 nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npc2 close close_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnc2 close close_b 0 0 nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Reset at power-up only
Vreset reset_source 0 pwl(0.0000n {vdd} 1.0000n {vdd} 1.0120n 0)
Rreset reset_source reset_a 100
Nps1 reset_b reset_a vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nns1 reset_b reset_a 0 0 nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nps2 reset reset_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nns2 reset reset_b 0 0 nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

Xgate strobe gate_en close reset out open vdd 0 dqs_gate

* Loads: the strobe delay line input, the divider reset and the divider's gate_en input
Nload_p1 vdd out vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nload_n1 0 out 0 0 nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nload_p2 vdd open vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nload_n2 0 open 0 0 nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nload_p3 vdd gate_en vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nload_n3 0 gate_en 0 0 nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Cload1 out 0 {0.15f*wire*cscale}
Cload2 open 0 {0.15f*wire*cscale}
Cload3 gate_en 0 {0.15f*wire*cscale}

* Start from zero so the operating point needs no gmin stepping. A 2 ps cap and Newton tolerances of
* 0.1 mV and 1 nA move every timing figure by under 0.2 ps against a 1 ps cap at tt, at half the CPU.
.options vntol=1e-4 abstol=1e-9
.tran 1p 23n 0 2p uic

* Open pulse and gate timing
.meas tran arm1 when v(gate_en)={vdd/2} td=1.5n rise=1
.meas tran open1 when v(open)={vdd/2} td=1.5n rise=1
.meas tran opened1 when v(xgate.opened)={vdd/2} td=1.5n rise=1
.meas tran width1 trig v(open) val={vdd/2} td=1.5n rise=1 targ v(open) val={vdd/2} td=1.5n fall=1
.meas tran width2 trig v(open) val={vdd/2} td=7.5n rise=1 targ v(open) val={vdd/2} td=7.5n fall=1
.meas tran width3 trig v(open) val={vdd/2} td=19.5n rise=1 targ v(open) val={vdd/2} td=19.5n fall=1
.meas tran open_width_ps param='width1*1e12'
.meas tran open_width2_ps param='width2*1e12'
.meas tran open_width3_ps param='width3*1e12'
.meas tran gate_open_after_arm_ps param='(opened1-arm1)*1e12'
.meas tran open_after_gate_ps param='(open1-opened1)*1e12'
.meas tran close_fall when v(out)={vdd/2} td=4.4n fall=1
.meas tran in_to_out_rise trig v(strobe) val={vdd/2} td=2.55n rise=1 targ v(out) val={vdd/2} td=2.55n rise=1
.meas tran in_to_out_fall trig v(strobe) val={vdd/2} td=2.55n fall=1 targ v(out) val={vdd/2} td=2.55n fall=1
.meas tran gate_delay_rise_ps param='in_to_out_rise*1e12'
.meas tran gate_delay_fall_ps param='in_to_out_fall*1e12'

* Clear on the falling gate_en after the short burst, and the opening of burst D
.meas tran clear3 trig v(gate_en) val={vdd/2} td=17n fall=1 targ v(xgate.opened) val={vdd/2} td=17n fall=1
.meas tran clear_after_gate_en_ps param='clear3*1e12'
.meas tran opened4 when v(xgate.opened)={vdd/2} td=19.5n rise=1
.meas tran first_edge4 when v(strobe)={vdd/2} td=20.4n rise=1
.meas tran open_lead4_ps param='(first_edge4-opened4)*1e12'

* Out while closed
.meas tran idle1_max_v max v(out) from=4.6375n to=8.2n
.meas tran idle2_max_v max v(out) from=10.6375n to=12.1n

.control
run
* Find the falling gate_en of bursts B and C
let half = maximum(v(vdd)) / 2
meas tran fall2 when v(gate_en)=$&half td=11n fall=1
meas tran fall3 when v(gate_en)=$&half td=17n fall=1

* Count rising edges of out in each window
let high = v(out) gt half
let count = length(high)
let rising = high[1,count-1] - high[0,count-2]
let stamp = time[1,count-1]
let rising_edge = rising gt 0.5
let gate_edges1 = mean(rising_edge * (stamp gt 1.5e-9) * (stamp lt 5.0e-9)) * length(stamp)
let gate_edges2 = mean(rising_edge * (stamp gt 7.5e-9) * (stamp lt 11.0e-9)) * length(stamp)
let edges_after_close = mean(rising_edge * (stamp gt 10.6375e-9) * (stamp lt fall2)) * length(stamp)
let gate_edges_short = mean(rising_edge * (stamp gt 13.5e-9) * (stamp lt 15.75e-9)) * length(stamp)
let open_edges_before_clear = mean(rising_edge * (stamp gt 17.6e-9) * (stamp lt fall3)) * length(stamp)
let edges_after_clear = mean(rising_edge * (stamp gt fall3 + 0.15e-9) * (stamp lt 19.9e-9)) * length(stamp)
let gate_edges3 = mean(rising_edge * (stamp gt 19.9e-9)) * length(stamp)
print gate_edges1 gate_edges2 edges_after_close gate_edges_short open_edges_before_clear edges_after_clear gate_edges3
write dqs_gate_tb.raw v(strobe) v(gate_en) v(close) v(reset) v(out) v(open) v(xgate.opened) v(xgate.armed)
quit
.endc

.end
