* Gate delay testbench

Vdd vdd 0 {vdd}

* Request pulses, one per code
Vrequest request_source 0 pwl(0.000n 0 1.000n 0 1.012n {vdd} 3.000n {vdd} 3.012n 0 7.000n 0 7.012n {vdd} 9.000n {vdd} 9.012n 0 13.000n 0 13.012n {vdd} 15.000n {vdd} 15.012n 0 19.000n 0 19.012n {vdd} 21.000n {vdd} 21.012n 0 25.000n 0 25.012n {vdd} 27.000n {vdd} 27.012n 0 31.000n 0 31.012n {vdd} 33.000n {vdd} 33.012n 0 37.000n 0 37.012n {vdd} 39.000n {vdd} 39.012n 0 43.000n 0 43.012n {vdd} 45.000n {vdd} 45.012n 0 49.000n 0 49.012n {vdd} 51.000n {vdd} 51.012n 0 55.000n 0 55.012n {vdd} 57.000n {vdd} 57.012n 0 61.000n 0 61.012n {vdd} 63.000n {vdd} 63.012n 0 67.000n 0 67.012n {vdd} 69.000n {vdd} 69.012n 0 73.000n 0 73.012n {vdd} 75.000n {vdd} 75.012n 0 79.000n 0 79.012n {vdd} 81.000n {vdd} 81.012n 0 85.000n 0 85.012n {vdd} 87.000n {vdd} 87.012n 0 91.000n 0 91.012n {vdd} 93.000n {vdd} 93.012n 0)
Rrequest request_source request_a 100
Npr1 request_b request_a vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnr1 request_b request_a 0 0 nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npr2 request request_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnr2 request request_b 0 0 nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Code bits, stepped ahead of each request
Vcode0 code0_source 0 pwl(0.000n 0 6.500n 0 6.512n {vdd} 12.500n {vdd} 12.512n 0 18.500n 0 18.512n {vdd} 24.500n {vdd} 24.512n 0 30.500n 0 30.512n {vdd} 36.500n {vdd} 36.512n 0 42.500n 0 42.512n {vdd} 48.500n {vdd} 48.512n 0 54.500n 0 54.512n {vdd} 60.500n {vdd} 60.512n 0 66.500n 0 66.512n {vdd} 72.500n {vdd} 72.512n 0 78.500n 0 78.512n {vdd} 84.500n {vdd} 84.512n 0 90.500n 0 90.512n {vdd})
Rcode0 code0_source code0_a 100
Npc0a code0_b code0_a vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnc0a code0_b code0_a 0 0 nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npc0b code0 code0_b vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnc0b code0 code0_b 0 0 nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Vcode1 code1_source 0 pwl(0.000n 0 12.500n 0 12.512n {vdd} 24.500n {vdd} 24.512n 0 36.500n 0 36.512n {vdd} 48.500n {vdd} 48.512n 0 60.500n 0 60.512n {vdd} 72.500n {vdd} 72.512n 0 84.500n 0 84.512n {vdd})
Rcode1 code1_source code1_a 100
Npc1a code1_b code1_a vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnc1a code1_b code1_a 0 0 nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npc1b code1 code1_b vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnc1b code1 code1_b 0 0 nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Vcode2 code2_source 0 pwl(0.000n 0 24.500n 0 24.512n {vdd} 48.500n {vdd} 48.512n 0 72.500n 0 72.512n {vdd})
Rcode2 code2_source code2_a 100
Npc2a code2_b code2_a vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnc2a code2_b code2_a 0 0 nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npc2b code2 code2_b vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnc2b code2 code2_b 0 0 nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Vcode3 code3_source 0 pwl(0.000n 0 48.500n 0 48.512n {vdd})
Rcode3 code3_source code3_a 100
Npc3a code3_b code3_a vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnc3a code3_b code3_a 0 0 nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npc3b code3 code3_b vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnc3b code3 code3_b 0 0 nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

Xdelay request code3 code2 code1 code0 gate_en vdd 0 gate_delay

* Load as the gate_en inputs of dqs_gate (arm NAND, delay inverter, clear NOR) and clk_div
Nload_p1 vdd gate_en vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nload_n1 0 gate_en 0 0 nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nload_p2 vdd gate_en vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nload_n2 0 gate_en 0 0 nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nload_p3 vdd gate_en vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nload_n3 0 gate_en 0 0 nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nload_p4 vdd gate_en vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nload_n4 0 gate_en 0 0 nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Cload gate_en 0 {0.15f*wire*cscale}

* Start from zero so the operating point needs no gmin stepping
* Cap the step at 2 ps because the unit edges take 100 ps or more; at tt the
* delays agree with a 1 ps cap to within 0.3 ps, and the run is about 2.5 times shorter.
.tran 1p 97n 0 2p uic

* Delay of every code
.meas tran delay0 trig v(request) val={vdd/2} td=0.5n rise=1 targ v(gate_en) val={vdd/2} td=0.5n rise=1
.meas tran delay1 trig v(request) val={vdd/2} td=0.5n rise=2 targ v(gate_en) val={vdd/2} td=0.5n rise=2
.meas tran delay2 trig v(request) val={vdd/2} td=0.5n rise=3 targ v(gate_en) val={vdd/2} td=0.5n rise=3
.meas tran delay3 trig v(request) val={vdd/2} td=0.5n rise=4 targ v(gate_en) val={vdd/2} td=0.5n rise=4
.meas tran delay4 trig v(request) val={vdd/2} td=0.5n rise=5 targ v(gate_en) val={vdd/2} td=0.5n rise=5
.meas tran delay5 trig v(request) val={vdd/2} td=0.5n rise=6 targ v(gate_en) val={vdd/2} td=0.5n rise=6
.meas tran delay6 trig v(request) val={vdd/2} td=0.5n rise=7 targ v(gate_en) val={vdd/2} td=0.5n rise=7
.meas tran delay7 trig v(request) val={vdd/2} td=0.5n rise=8 targ v(gate_en) val={vdd/2} td=0.5n rise=8
.meas tran delay8 trig v(request) val={vdd/2} td=0.5n rise=9 targ v(gate_en) val={vdd/2} td=0.5n rise=9
.meas tran delay9 trig v(request) val={vdd/2} td=0.5n rise=10 targ v(gate_en) val={vdd/2} td=0.5n rise=10
.meas tran delay10 trig v(request) val={vdd/2} td=0.5n rise=11 targ v(gate_en) val={vdd/2} td=0.5n rise=11
.meas tran delay11 trig v(request) val={vdd/2} td=0.5n rise=12 targ v(gate_en) val={vdd/2} td=0.5n rise=12
.meas tran delay12 trig v(request) val={vdd/2} td=0.5n rise=13 targ v(gate_en) val={vdd/2} td=0.5n rise=13
.meas tran delay13 trig v(request) val={vdd/2} td=0.5n rise=14 targ v(gate_en) val={vdd/2} td=0.5n rise=14
.meas tran delay14 trig v(request) val={vdd/2} td=0.5n rise=15 targ v(gate_en) val={vdd/2} td=0.5n rise=15
.meas tran delay15 trig v(request) val={vdd/2} td=0.5n rise=16 targ v(gate_en) val={vdd/2} td=0.5n rise=16
.meas tran width0 trig v(gate_en) val={vdd/2} td=0.5n rise=1 targ v(gate_en) val={vdd/2} td=0.5n fall=1
.meas tran width15 trig v(gate_en) val={vdd/2} td=0.5n rise=16 targ v(gate_en) val={vdd/2} td=0.5n fall=16

* Steps and range
.meas tran step1 param='delay1-delay0'
.meas tran step2 param='delay2-delay1'
.meas tran step3 param='delay3-delay2'
.meas tran step4 param='delay4-delay3'
.meas tran step5 param='delay5-delay4'
.meas tran step6 param='delay6-delay5'
.meas tran step7 param='delay7-delay6'
.meas tran step8 param='delay8-delay7'
.meas tran step9 param='delay9-delay8'
.meas tran step10 param='delay10-delay9'
.meas tran step11 param='delay11-delay10'
.meas tran step12 param='delay12-delay11'
.meas tran step13 param='delay13-delay12'
.meas tran step14 param='delay14-delay13'
.meas tran step15 param='delay15-delay14'
.meas tran gate_step_min_ps param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(step1,step2),step3),step4),step5),step6),step7),step8),step9),step10),step11),step12),step13),step14),step15)*1e12'
.meas tran gate_step_max_ps param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(step1,step2),step3),step4),step5),step6),step7),step8),step9),step10),step11),step12),step13),step14),step15)*1e12'
.meas tran gate_range_ps param='(delay15-delay0)*1e12'
.meas tran gate_delay0_ps param='delay0*1e12'
.meas tran gate_width0_ps param='width0*1e12'
.meas tran gate_width15_ps param='width15*1e12'

.end
