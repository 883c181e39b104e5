Read lane: DRAM model, channel, pads, one DQ slice and the whole strobe path

* Stimulus, codes and FIFO pin loads, written beside this deck by python3 -m kouread.bench lane, and
* lane_pace.sp, the step pacer's windows (below).
* lane_stimulus.sp sets lane_stop, the end of the run.
.include lane_stimulus.sp
.include lane_codes.sp

* Supplies: DQ slice, strobe path, other slices' samplers, bench drivers, DRAM and DAC
Vdq vdd_dq 0 {vdd}
Vdqs vdd_dqs 0 {vdd}
Vload vdd_load 0 {vdd}
Vbench vdd_bench 0 {vdd}
Vq vddq 0 {vddq}
Vqdac vddq_dac 0 {vddq}

* DRAM predriver inputs and enables through 50 ohm
Rdq_in dq_in_src dq_pre 50
Ragg_in agg_in_src agg_pre 50
Rdqs_t_in dqs_t_in_src dqs_t_pre 50
Rdqs_c_in dqs_c_in_src dqs_c_pre 50
Rdq_oe dq_oe_src dq_oe 50
Ragg_oe agg_oe_src agg_oe 50
Rdqs_oe dqs_oe_src dqs_oe 50

* DRAM drivers and their pads
Xtx_dq dq_pre dq_oe dram_dq vddq vdd_bench 0 dram_tx
Xtx_agg agg_pre agg_oe dram_agg vddq vdd_bench 0 dram_tx
Xtx_dqs_t dqs_t_pre dqs_oe dram_dqs_t vddq vdd_bench 0 dram_tx
Xtx_dqs_c dqs_c_pre dqs_oe dram_dqs_c vddq vdd_bench 0 dram_tx
Xesd_near_dq dram_dq vddq 0 pad_esd
Xesd_near_agg dram_agg vddq 0 pad_esd
Xesd_near_dqs_t dram_dqs_t vddq 0 pad_esd
Xesd_near_dqs_c dram_dqs_c vddq 0 pad_esd

* Channel, pads and termination
Xchannel dram_dq pad_dq dram_agg pad_agg dram_dqs_t pad_dqs_t dram_dqs_c pad_dqs_c 0 channel
Xesd_dq pad_dq vddq 0 pad_esd
Xesd_agg pad_agg vddq 0 pad_esd
Xesd_dqs_t pad_dqs_t vddq 0 pad_esd
Xesd_dqs_c pad_dqs_c vddq 0 pad_esd
Vodt odt_src 0 {vdd}
Rodt odt_src odt_en 50
Xodt_dq pad_dq odt_en 0 odt
Xodt_agg pad_agg odt_en 0 odt
Xodt_dqs_t pad_dqs_t odt_en 0 odt
Xodt_dqs_c pad_dqs_c odt_en 0 odt

* Logic outputs: gate_req and phy_rst through 1 kohm and a code driver each
Rgate_req gate_req_src gate_req_in 1k
Rrst rst_src rst_in 1k
Xgate_req gate_req_in gate_req vdd_bench 0 code_drive
Xrst rst_in rst vdd_bench 0 code_drive

* Static codes: one DC level a bit, through 1 kohm and a code driver
Vv0 v0_src 0 {vdd*vref_b0}
Vv1 v1_src 0 {vdd*vref_b1}
Vv2 v2_src 0 {vdd*vref_b2}
Vv3 v3_src 0 {vdd*vref_b3}
Vv4 v4_src 0 {vdd*vref_b4}
Vv5 v5_src 0 {vdd*vref_b5}
Vd0 d0_src 0 {vdd*deskew_b0}
Vd1 d1_src 0 {vdd*deskew_b1}
Vd2 d2_src 0 {vdd*deskew_b2}
Vd3 d3_src 0 {vdd*deskew_b3}
Vd4 d4_src 0 {vdd*deskew_b4}
Vs0 s0_src 0 {vdd*strobe_b0}
Vs1 s1_src 0 {vdd*strobe_b1}
Vs2 s2_src 0 {vdd*strobe_b2}
Vs3 s3_src 0 {vdd*strobe_b3}
Vs4 s4_src 0 {vdd*strobe_b4}
Vs5 s5_src 0 {vdd*strobe_b5}
Vs6 s6_src 0 {vdd*strobe_b6}
Vg0 g0_src 0 {vdd*gate_b0}
Vg1 g1_src 0 {vdd*gate_b1}
Vg2 g2_src 0 {vdd*gate_b2}
Vg3 g3_src 0 {vdd*gate_b3}
Rv0 v0_src v0_in 1k
Rv1 v1_src v1_in 1k
Rv2 v2_src v2_in 1k
Rv3 v3_src v3_in 1k
Rv4 v4_src v4_in 1k
Rv5 v5_src v5_in 1k
Rd0 d0_src d0_in 1k
Rd1 d1_src d1_in 1k
Rd2 d2_src d2_in 1k
Rd3 d3_src d3_in 1k
Rd4 d4_src d4_in 1k
Rs0 s0_src s0_in 1k
Rs1 s1_src s1_in 1k
Rs2 s2_src s2_in 1k
Rs3 s3_src s3_in 1k
Rs4 s4_src s4_in 1k
Rs5 s5_src s5_in 1k
Rs6 s6_src s6_in 1k
Rg0 g0_src g0_in 1k
Rg1 g1_src g1_in 1k
Rg2 g2_src g2_in 1k
Rg3 g3_src g3_in 1k
Xv0 v0_in v0 vdd_bench 0 code_drive
Xv1 v1_in v1 vdd_bench 0 code_drive
Xv2 v2_in v2 vdd_bench 0 code_drive
Xv3 v3_in v3 vdd_bench 0 code_drive
Xv4 v4_in v4 vdd_bench 0 code_drive
Xv5 v5_in v5 vdd_bench 0 code_drive
Xd0 d0_in d0 vdd_bench 0 code_drive
Xd1 d1_in d1 vdd_bench 0 code_drive
Xd2 d2_in d2 vdd_bench 0 code_drive
Xd3 d3_in d3 vdd_bench 0 code_drive
Xd4 d4_in d4 vdd_bench 0 code_drive
Xs0 s0_in s0 vdd_bench 0 code_drive
Xs1 s1_in s1 vdd_bench 0 code_drive
Xs2 s2_in s2 vdd_bench 0 code_drive
Xs3 s3_in s3 vdd_bench 0 code_drive
Xs4 s4_in s4 vdd_bench 0 code_drive
Xs5 s5_in s5 vdd_bench 0 code_drive
Xs6 s6_in s6 vdd_bench 0 code_drive
Xg0 g0_in g0 vdd_bench 0 code_drive
Xg1 g1_in g1 vdd_bench 0 code_drive
Xg2 g2_in g2 vdd_bench 0 code_drive
Xg3 g3_in g3 vdd_bench 0 code_drive

* DQ slice
Xbias ibias vdd_dqs 0 rx_bias
* The bias spine with the other seven DQ receivers' tails; this slice is DQ0 at its far end
Xbias_line ibias ibias_far vdd_load 0 bias_line
Xdac v5 v4 v3 v2 v1 v0 vref vdd_dq vddq_dac 0 vref_dac
Xrx_dq pad_dq vref dq_rx dq_rxb ibias_far vdd_dq 0 rx
Xreplica dq_rx dq_rep vdd_dq 0 dq_replica
Xdeskew dq_rep d4 d3 d2 d1 d0 dq_s dq_sb vdd_dq 0 deskew
Xsampler_r clk_r dq_s dq_sb dr drb vdd_dq 0 sampler
Xsampler_f clk_f dq_s dq_sb df dfb vdd_dq 0 sampler
Xdemux dr df c2_1_far c2_0_far c4_3_far c4_2_far c4_1_far c4_0_far qd7 qd6 qd5 qd4 qd3 qd2 qd1 qd0 vdd_dq 0 demux

* Strobe path
Xrx_dqs pad_dqs_t pad_dqs_c dqs_rx dqs_rxb ibias vdd_dqs 0 rx
Xdeskew_dqs dqs_rx 0 0 0 0 0 dqs_in dqs_inb vdd_dqs 0 deskew
Xgate_delay gate_req g3 g2 g1 g0 gate_en vdd_dqs 0 gate_delay
Xgate dqs_in gate_en close rst dqs_g open vdd_dqs 0 dqs_gate
Xdelay dqs_g s6 s5 s4 s3 even odd vdd_dqs 0 dqs_delay
Xpi even odd s3 s2 s1 s0 pi_out pi_outb vdd_dqs 0 pi
Xclk_buf pi_out trunk_r trunk_f vdd_dqs 0 clk_buf
Xdivider trunk_r open gate_en rst c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 wstbd fwd close vdd_dqs 0 clk_div

* Byte routes of the sampler clocks and demux phases, with the other slices' pins
* This slice is DQ0, at the far end of every route. The tee repeaters invert, so each clock's
* slices hang on the other clock's trunk, and they draw from the strobe path's supply.
Xroute_r trunk_f clk_r_near clk_r vdd_dqs 0 clock_load
Xroute_f trunk_r clk_f_near clk_f vdd_dqs 0 clock_load
Xroute_demux c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 c2_1_far c2_0_far c4_3_far c4_2_far c4_1_far c4_0_far vdd_load 0 demux_load

* Routes to the logic and its FIFO pins
Xfifo qd7 qd6 qd5 qd4 qd3 qd2 qd1 qd0 fwd wstbd q7 q6 q5 q4 q3 q2 q1 q0 fw wstb 0 fifo_load

* The DAC output starts at its code's ladder level, since the run begins from zero
.ic v(vref)={vddq*(1433+49.75*vref_code)/(7433+63*49.75+1433)}

* Step pacer: three sources 120 degrees apart at 280 GHz into 1 fF, switched on by lane_pace.sp inside
* each burst, the power-up, the phy_rst release and each gate_en edge. Their charge lies below chgtol,
* so its truncation error holds every step there to 1.19 ps, as a 1.2 ps cap would, without rejected
* steps; the devices' own models report none. Outside the windows only the 5 ps cap applies. The
* pacer's nodes touch nothing else.
.include lane_pace.sp
Bpace_a pace_a 0 V = v(pace_win_src)*sin(2*pi*280e9*time)
Bpace_b pace_b 0 V = v(pace_win_src)*sin(2*pi*280e9*time+2*pi/3)
Bpace_c pace_c 0 V = v(pace_win_src)*sin(2*pi*280e9*time+4*pi/3)
Cpace_a pace_a 0 1f
Cpace_b pace_b 0 1f
Cpace_c pace_c 0 1f
* End of step pacer

* Newton takes 0.1 mV and 1 nA, and 1 Tohm on every node keeps internal nodes off a singular matrix.
.options klu vntol=1e-4 abstol=1e-9 rshunt=1e12
.tran 1p {lane_stop} 0 5p uic

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(fw) v(wstb) v(clk_r) v(clk_f) v(dq_s) v(dq_sb)
save v(pad_dq) v(vref) v(dr) v(df) v(dqs_g) v(open) v(close) v(gate_req) v(gate_en) v(rst)
save v(pad_dqs_t) v(pad_dqs_c) v(dq_rx) v(dqs_in) v(c2_0) v(c2_1) v(c4_0) v(c4_1) v(c4_2) v(c4_3)
save v(clk_r_near) v(clk_f_near) v(trunk_r) v(trunk_f) v(c4_3_far) v(c2_0_far) v(ibias) v(ibias_far)
save v(dq_in_src) v(agg_in_src) v(dqs_t_in_src) i(vdq) i(vdqs) i(vqdac)
run
write lane.raw
quit
.endc

.end
