Chained DQ and strobe paths from the pads to the sampler pins

* Supplies: DQ slice, strobe path, other slices' samplers, bench drivers
Vdq vdd_dq 0 {vdd}
Vdqs vdd_dqs 0 {vdd}
Vload vdd_load 0 {vdd}
Vbench vdd_bench 0 {vdd}
Vq vddq 0 {vddq}

* stimulus begin
* Written by kouread/blocks.py (python3 -m kouread.blocks decks); edit the generator
* DRAM predriver inputs and enables through 50 ohm, the aggressor held low
* The preamble is 775 ps long, so that gate code 0 opens the gate inside it at every corner.
Vdq_in dq_in_src 0 pwl(
+ 0 0 845.0000p 0 855.0000p {vdd} 970.0000p {vdd} 980.0000p 0 1095.0000p 0 1105.0000p {vdd} 1157.5000p {vdd}
+ 1167.5000p 0 1345.0000p 0 1355.0000p {vdd} 1407.5000p {vdd} 1417.5000p 0 1470.0000p 0 1480.0000p {vdd} 1595.0000p {vdd}
+ 1605.0000p 0 1720.0000p 0 1730.0000p {vdd} 1907.5000p {vdd} 1917.5000p 0 1970.0000p 0 1980.0000p {vdd} 2032.5000p {vdd}
+ 2042.5000p 0)
Rdq_in dq_in_src dq_pre 50
Vdqs_t_in dqs_t_in_src 0 pwl(
+ 0 0 845.0000p 0 855.0000p {vdd} 907.5000p {vdd} 917.5000p 0 970.0000p 0 980.0000p {vdd} 1032.5000p {vdd}
+ 1042.5000p 0 1095.0000p 0 1105.0000p {vdd} 1157.5000p {vdd} 1167.5000p 0 1220.0000p 0 1230.0000p {vdd} 1282.5000p {vdd}
+ 1292.5000p 0 1345.0000p 0 1355.0000p {vdd} 1407.5000p {vdd} 1417.5000p 0 1470.0000p 0 1480.0000p {vdd} 1532.5000p {vdd}
+ 1542.5000p 0 1595.0000p 0 1605.0000p {vdd} 1657.5000p {vdd} 1667.5000p 0 1720.0000p 0 1730.0000p {vdd} 1782.5000p {vdd}
+ 1792.5000p 0 1845.0000p 0 1855.0000p {vdd} 1907.5000p {vdd} 1917.5000p 0 1970.0000p 0 1980.0000p {vdd} 2032.5000p {vdd}
+ 2042.5000p 0)
Rdqs_t_in dqs_t_in_src dqs_t_pre 50
Vdqs_c_in dqs_c_in_src 0 pwl(
+ 0 0 70.0000p 0 80.0000p {vdd} 845.0000p {vdd} 855.0000p 0 907.5000p 0 917.5000p {vdd} 970.0000p {vdd}
+ 980.0000p 0 1032.5000p 0 1042.5000p {vdd} 1095.0000p {vdd} 1105.0000p 0 1157.5000p 0 1167.5000p {vdd} 1220.0000p {vdd}
+ 1230.0000p 0 1282.5000p 0 1292.5000p {vdd} 1345.0000p {vdd} 1355.0000p 0 1407.5000p 0 1417.5000p {vdd} 1470.0000p {vdd}
+ 1480.0000p 0 1532.5000p 0 1542.5000p {vdd} 1595.0000p {vdd} 1605.0000p 0 1657.5000p 0 1667.5000p {vdd} 1720.0000p {vdd}
+ 1730.0000p 0 1782.5000p 0 1792.5000p {vdd} 1845.0000p {vdd} 1855.0000p 0 1907.5000p 0 1917.5000p {vdd} 1970.0000p {vdd}
+ 1980.0000p 0 2032.5000p 0 2042.5000p {vdd} 2220.0000p {vdd} 2230.0000p 0)
Rdqs_c_in dqs_c_in_src dqs_c_pre 50
Vagg_in agg_in_src 0 0
Ragg_in agg_in_src agg_pre 50
Vdq_oe dq_oe_src 0 pwl(
+ 0 0 70.0000p 0 80.0000p {vdd} 2220.0000p {vdd} 2230.0000p 0)
Rdq_oe dq_oe_src dq_oe 50
Vdqs_oe dqs_oe_src 0 pwl(
+ 0 0 70.0000p 0 80.0000p {vdd} 2220.0000p {vdd} 2230.0000p 0)
Rdqs_oe dqs_oe_src dqs_oe 50
Vagg_oe agg_oe_src 0 pwl(
+ 0 0 70.0000p 0 80.0000p {vdd})
Ragg_oe agg_oe_src agg_oe 50

* Logic: reset at power-up, then one read request held past the end of the run
Vrst_in rst_in_src 0 pwl(
+ 0 {vdd} 70.0000p {vdd} 80.0000p 0)
Rrst_in rst_in_src rst_in_node 1000
Vgate_req_in gate_req_in_src 0 pwl(
+ 0 0 345.0000p 0 355.0000p {vdd})
Rgate_req_in gate_req_in_src gate_req_in_node 1000
.tran 1p 2725p 0 2p uic
* stimulus end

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

* Codes: VREF 31, deskew 0, strobe 0, gate 0, each through 1 kohm and a code driver
Vv0 v0_src 0 {vdd}
Vv1 v1_src 0 {vdd}
Vv2 v2_src 0 {vdd}
Vv3 v3_src 0 {vdd}
Vv4 v4_src 0 {vdd}
Vv5 v5_src 0 0
Vzero zero_src 0 0
Rv0 v0_src v0_in 1k
Rv1 v1_src v1_in 1k
Rv2 v2_src v2_in 1k
Rv3 v3_src v3_in 1k
Rv4 v4_src v4_in 1k
Rv5 v5_src v5_in 1k
Rd0 zero_src d0_in 1k
Rd1 zero_src d1_in 1k
Rd2 zero_src d2_in 1k
Rd3 zero_src d3_in 1k
Rd4 zero_src d4_in 1k
Rs0 zero_src s0_in 1k
Rs1 zero_src s1_in 1k
Rs2 zero_src s2_in 1k
Rs3 zero_src s3_in 1k
Rs4 zero_src s4_in 1k
Rs5 zero_src s5_in 1k
Rs6 zero_src s6_in 1k
Rg0 zero_src g0_in 1k
Rg1 zero_src g1_in 1k
Rg2 zero_src g2_in 1k
Rg3 zero_src g3_in 1k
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
Xgate_req gate_req_in_node gate_req vdd_bench 0 code_drive
Xrst rst_in_node rst vdd_bench 0 code_drive

* DQ slice
Xbias ibias vdd_dqs 0 rx_bias
* The bias spine with the other seven DQ receivers' tails; this slice is DQ0 at its far end
Xbias_line ibias ibias_far vdd_load 0 bias_line
Xdac v5 v4 v3 v2 v1 v0 vref vdd_dq vddq 0 vref_dac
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

* Byte routes of the sampler clocks and demux phases, this slice at their far end
Xroute_r trunk_f clk_r_near clk_r vdd_dqs 0 clock_load
Xroute_f trunk_r clk_f_near clk_f vdd_dqs 0 clock_load
Xroute_demux c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 c2_1_far c2_0_far c4_3_far c4_2_far c4_1_far c4_0_far vdd_load 0 demux_load

* Routes to the logic and its FIFO pins
Xfifo qd7 qd6 qd5 qd4 qd3 qd2 qd1 qd0 fwd wstbd q7 q6 q5 q4 q3 q2 q1 q0 fw wstb 0 fifo_load

* The DAC output starts at its code 31 level, since the run begins from zero
.ic v(vref)={vddq*(1433+49.75*31)/(7433+63*49.75+1433)}

* Newton tolerances of 0.1 mV and 1 nA: timing moves by under 0.1 ps, and each time point takes fewer iterations
.options vntol=1e-4 abstol=1e-9

.control
save v(dq_in_src) v(dqs_t_in_src) v(pad_dq) v(vref) v(dq_rx) v(dq_s) v(dq_sb) v(pad_dqs_t) v(pad_dqs_c) v(dqs_rx) v(dqs_in) v(gate_en) v(open) v(dqs_g) v(clk_r) v(clk_f) v(clk_r_near) v(clk_f_near)
run
write chain_tb.raw
quit
.endc

.end
