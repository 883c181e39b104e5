Replica bench: DQ and strobe paths from their receivers to the sampler pins at code 0

* Supplies: DQ slice, strobe path, other slices' samplers and bench drivers
Vdq vdd_dq 0 {vdd}
Vdqs vdd_dqs 0 {vdd}
Vload vdd_load 0 {vdd}
Vbench vdd_bench 0 {vdd}
Vq vddq 0 {vddq}

* Pads: 40 ohm driver to vddq, 40 ohm termination and a single-pole channel (20 ohm on 1.46 pF, 5 dB at 8 GHz)
* DQ toggles with DQS_t, so the two receivers differ only in their reference: a DC VREF at
* mid-swing for DQ, DQS_c for DQS. A preamble of 800 ps (DQ and DQS_t low, DQS_c high) lets the
* gate open before the first edge, then 12 cycles follow.
Vdq_in dq_src 0 pulse(0 {vddq} 792.5p 15p 15p 47.5p 125p 12)
Vdqs_t_in dqs_t_src 0 pulse(0 {vddq} 792.5p 15p 15p 47.5p 125p 12)
Vdqs_c_in dqs_c_src 0 pulse({vddq} 0 792.5p 15p 15p 47.5p 125p 12)
Rdq_drive dq_src pad_dq 40
Rdq_term pad_dq 0 40
Cdq_channel pad_dq 0 1.46p
Rdqs_t_drive dqs_t_src pad_dqs_t 40
Rdqs_t_term pad_dqs_t 0 40
Cdqs_t_channel pad_dqs_t 0 1.46p
Rdqs_c_drive dqs_c_src pad_dqs_c 40
Rdqs_c_term pad_dqs_c 0 40
Cdqs_c_channel pad_dqs_c 0 1.46p

* VREF at a quarter of vddq, the middle of the pad swing
Rvref_top vddq vref 3k
Rvref_bottom vref 0 1k
Cvref vref 0 100f

* Gate controls through 1 kohm and a code driver: reset, then arm in the preamble
Vrst_in rst_src 0 pwl(0 {vdd} 100p {vdd} 110p 0)
Rrst rst_src rst_in 1k
Xrst rst_in rst vdd_bench 0 code_drive
Vgate_en_in gate_en_src 0 pwl(0 0 300p 0 310p {vdd})
Rgate_en gate_en_src gate_en_in 1k
Xgate_en gate_en_in gate_en vdd_bench 0 code_drive

* DQ slice at deskew code 0
Xbias ibias vdd_dqs 0 rx_bias
Xrx_dq pad_dq vref dq_rx dq_rxb ibias vdd_dq 0 rx
Xdeskew dq_rx 0 0 0 0 0 dq_d dq_db vdd_dq 0 deskew
Xreplica dq_d dq_s dq_sb vdd_dq 0 dq_replica
Xsampler_r clk_r dq_s dq_sb dr drb vdd_dq 0 sampler
Xsampler_f clk_f dq_s dq_sb df dfb vdd_dq 0 sampler
Xdemux dr df c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 q7 q6 q5 q4 q3 q2 q1 q0 vdd_dq 0 demux

* Strobe path at strobe code 0
Xrx_dqs pad_dqs_t pad_dqs_c dqs_rx dqs_rxb ibias vdd_dqs 0 rx
Xdeskew_dqs dqs_rx 0 0 0 0 0 dqs_in dqs_inb vdd_dqs 0 deskew
Xgate dqs_in gate_en close rst dqs_g open vdd_dqs 0 dqs_gate
Xdelay dqs_g 0 0 0 0 even odd vdd_dqs 0 dqs_delay
Xpi even odd 0 0 0 0 pi_out pi_outb vdd_dqs 0 pi
Xclk_buf pi_out clk_r clk_f vdd_dqs 0 clk_buf
Xdivider clk_r open gate_en rst c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 wstb fw close vdd_dqs 0 clk_div

* Other slices' sampler clocks and demux phases
* The FIFO pins on q, fw and wstb are left off, since they sit behind the latches.
Xload_r clk_r vdd_load 0 clock_load
Xload_f clk_f vdd_load 0 clock_load
Xload_demux c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 vdd_load 0 demux_load

* Start from zero, since the MOS capacitors of the gate give a singular operating point. The
* reset pulse sets every latch.
.control
tran 1p 2.5n 0 1p uic

* Differential crossings and mid-rail
let dq_pad = v(pad_dq)-v(vref)
let dqs_pad = v(pad_dqs_t)-v(pad_dqs_c)
let dq_pins = v(dq_s)-v(dq_sb)
let half = mean(v(vdd_dq))/2

* Fifth rising and falling edge, stage by stage
meas tran dq_pad_r trig at=0 targ dq_pad val=0 td=700p rise=5
meas tran dq_rx_r trig at=0 targ v(dq_rx) val=$&half td=700p rise=5
meas tran dq_d_r trig at=0 targ v(dq_d) val=$&half td=700p rise=5
meas tran dq_pins_r trig at=0 targ dq_pins val=0 td=700p rise=5
meas tran dqs_pad_r trig at=0 targ dqs_pad val=0 td=700p rise=5
meas tran dqs_rx_r trig at=0 targ v(dqs_rx) val=$&half td=700p rise=5
meas tran dqs_in_r trig at=0 targ v(dqs_in) val=$&half td=700p rise=5
meas tran clk_r_r trig at=0 targ v(clk_r) val=$&half td=700p rise=5
meas tran dq_pad_f trig at=0 targ dq_pad val=0 td=700p fall=5
meas tran dq_rx_f trig at=0 targ v(dq_rx) val=$&half td=700p fall=5
meas tran dq_d_f trig at=0 targ v(dq_d) val=$&half td=700p fall=5
meas tran dq_pins_f trig at=0 targ dq_pins val=0 td=700p fall=5
meas tran dqs_pad_f trig at=0 targ dqs_pad val=0 td=700p fall=5
meas tran dqs_rx_f trig at=0 targ v(dqs_rx) val=$&half td=700p fall=5
meas tran dqs_in_f trig at=0 targ v(dqs_in) val=$&half td=700p fall=5
meas tran clk_f_f trig at=0 targ v(clk_f) val=$&half td=700p rise=5

* Eighth edges, to show the offset has settled
meas tran dq_pad_r8 trig at=0 targ dq_pad val=0 td=700p rise=8
meas tran dq_pins_r8 trig at=0 targ dq_pins val=0 td=700p rise=8
meas tran dqs_pad_r8 trig at=0 targ dqs_pad val=0 td=700p rise=8
meas tran clk_r_r8 trig at=0 targ v(clk_r) val=$&half td=700p rise=8
meas tran dq_pad_f8 trig at=0 targ dq_pad val=0 td=700p fall=8
meas tran dq_pins_f8 trig at=0 targ dq_pins val=0 td=700p fall=8
meas tran dqs_pad_f8 trig at=0 targ dqs_pad val=0 td=700p fall=8
meas tran clk_f_f8 trig at=0 targ v(clk_f) val=$&half td=700p rise=8

* Stage delays in ps, each path from its own pad crossing
let dq_receiver_ps = (dq_rx_r-dq_pad_r+dq_rx_f-dq_pad_f)*0.5e12
let dqs_receiver_ps = (dqs_rx_r-dqs_pad_r+dqs_rx_f-dqs_pad_f)*0.5e12
let dq_deskew_ps = (dq_d_r-dq_rx_r+dq_d_f-dq_rx_f)*0.5e12
let dqs_deskew_ps = (dqs_in_r-dqs_rx_r+dqs_in_f-dqs_rx_f)*0.5e12
let replica_ps = (dq_pins_r-dq_d_r+dq_pins_f-dq_d_f)*0.5e12
let strobe_fixed_ps = (clk_r_r-dqs_in_r+clk_f_f-dqs_in_f)*0.5e12
let pad_skew_ps = (dq_pad_r-dqs_pad_r+dq_pad_f-dqs_pad_f)*0.5e12

* Code-0 offset: strobe edge minus DQ crossing at the sampler pins, with both pads crossing together
let code0_offset_rise_ps = ((clk_r_r-dqs_pad_r)-(dq_pins_r-dq_pad_r))*1e12
let code0_offset_fall_ps = ((clk_f_f-dqs_pad_f)-(dq_pins_f-dq_pad_f))*1e12
let code0_offset_ps = (code0_offset_rise_ps+code0_offset_fall_ps)/2
let code0_offset8_ps = ((clk_r_r8-dqs_pad_r8)-(dq_pins_r8-dq_pad_r8)+(clk_f_f8-dqs_pad_f8)-(dq_pins_f8-dq_pad_f8))*0.5e12
print dq_receiver_ps dqs_receiver_ps dq_deskew_ps dqs_deskew_ps replica_ps strobe_fixed_ps pad_skew_ps
print code0_offset_rise_ps code0_offset_fall_ps code0_offset_ps code0_offset8_ps
quit
.endc

.end
