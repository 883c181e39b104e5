Pulse and crosstalk responses at the DQ pad

* Supplies
Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}

* DRAM predriver inputs through 50 ohm, 10 ps edges centred on their times
* DQ sends one isolated 1 at 1 ns, the aggressor one at 3.6 ns, each after a long run of zeros.
Vdq_in dq_src 0 pwl(0 0 0.995n 0 1.005n {vdd} 1.0575n {vdd} 1.0675n 0)
Rdq_in dq_src dq_pre 50
Vagg_in agg_src 0 pwl(0 0 3.595n 0 3.605n {vdd} 3.6575n {vdd} 3.6675n 0)
Ragg_in agg_src agg_pre 50

* Driver enables, on from the start
Voe oe_src 0 {vdd}
Roe oe_src oe 50

* DRAM drivers and their pads
Xtx_dq dq_pre oe dram_dq vddq vdd 0 dram_tx
Xtx_agg agg_pre oe dram_agg vddq vdd 0 dram_tx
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

* VREF at code 31 through the code drivers
Vv0 v0_src 0 {vdd}
Vv1 v1_src 0 {vdd}
Vv2 v2_src 0 {vdd}
Vv3 v3_src 0 {vdd}
Vv4 v4_src 0 {vdd}
Vv5 v5_src 0 0
Rv0 v0_src v0_in 1k
Rv1 v1_src v1_in 1k
Rv2 v2_src v2_in 1k
Rv3 v3_src v3_in 1k
Rv4 v4_src v4_in 1k
Rv5 v5_src v5_in 1k
Xv0 v0_in v0 vdd 0 code_drive
Xv1 v1_in v1 vdd 0 code_drive
Xv2 v2_in v2 vdd 0 code_drive
Xv3 v3_in v3 vdd 0 code_drive
Xv4 v4_in v4 vdd 0 code_drive
Xv5 v5_in v5 vdd 0 code_drive
Xdac v5 v4 v3 v2 v1 v0 vref vdd vddq 0 vref_dac

* Receiver on the DQ pad
* Its outputs carry one inverter each in place of the replica, since nothing after the
* receiver reaches back to the pad. The strobe lines couple to nothing and stay released.
* The receiver sits at the far end of the bias line as DQ0, and the DQS receiver's tails at the centre.
Xbias ibias vdd 0 rx_bias
Xline ibias dq_bias vdd 0 bias_line
Xdqs_tails ibias vdd 0 rx_tail_load
Xrx_dq pad_dq vref dq_rx dq_rxb dq_bias vdd 0 rx
Xload dq_rx load vdd 0 code_drive
Xloadb dq_rxb loadb vdd 0 code_drive

* The DAC output starts at its code 31 level, since the run begins from zero
.ic v(vref)={vddq*(1433+49.75*31)/(7433+63*49.75+1433)}

.tran 1p 6.2n 0 2p uic

* Newton tolerances of 0.1 mV and 1 nA: timing moves by under 0.1 ps, and each time point takes fewer iterations
.options vntol=1e-4 abstol=1e-9

.control
save v(dq_src) v(agg_src) v(pad_dq) v(pad_agg) v(vref)
run
write pulse_tb.raw
quit
.endc

.end
