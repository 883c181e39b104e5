VREF DAC steps with the DQ receiver on vref

* Supplies
Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}
Vqdac vddq_dac 0 {vddq}

* PRBS7 from the DRAM driver through the channel to the DQ pad, repeated
* The pattern is x^7 + x^6 + 1 started inside its run of seven ones, so that the 127-bit period
* repeats without a step.
Vdq dq_src 0 pwl(
+ 0 {vdd} 365.0p {vdd} 385.0p 0 740.0p 0 760.0p {vdd} 802.5p {vdd} 822.5p 0 1115.0p 0
+ 1135.0p {vdd} 1240.0p {vdd} 1260.0p 0 1490.0p 0 1510.0p {vdd} 1552.5p {vdd} 1572.5p 0 1615.0p 0
+ 1635.0p {vdd} 1677.5p {vdd} 1697.5p 0 1865.0p 0 1885.0p {vdd} 2115.0p {vdd} 2135.0p 0 2240.0p 0
+ 2260.0p {vdd} 2302.5p {vdd} 2322.5p 0 2490.0p 0 2510.0p {vdd} 2552.5p {vdd} 2572.5p 0 2615.0p 0
+ 2635.0p {vdd} 2740.0p {vdd} 2760.0p 0 2865.0p 0 2885.0p {vdd} 3052.5p {vdd} 3072.5p 0 3115.0p 0
+ 3135.0p {vdd} 3177.5p {vdd} 3197.5p 0 3240.0p 0 3260.0p {vdd} 3302.5p {vdd} 3322.5p 0 3427.5p 0
+ 3447.5p {vdd} 3740.0p {vdd} 3760.0p 0 3802.5p 0 3822.5p {vdd} 3865.0p {vdd} 3885.0p 0 4115.0p 0
+ 4135.0p {vdd} 4302.5p {vdd} 4322.5p 0 4490.0p 0 4510.0p {vdd} 4552.5p {vdd} 4572.5p 0 4677.5p 0
+ 4697.5p {vdd} 4740.0p {vdd} 4760.0p 0 4865.0p 0 4885.0p {vdd} 4990.0p {vdd} 5010.0p 0 5052.5p 0
+ 5072.5p {vdd} 5177.5p {vdd} 5197.5p 0 5240.0p 0 5260.0p {vdd} 5302.5p {vdd} 5322.5p 0 5365.0p 0
+ 5385.0p {vdd} 5490.0p {vdd} 5510.0p 0 5552.5p 0 5572.5p {vdd} 5802.5p {vdd} 5822.5p 0 5865.0p 0
+ 5885.0p {vdd} 5990.0p {vdd} 6010.0p 0 6177.5p 0 6197.5p {vdd} 6302.5p {vdd} 6322.5p 0 6365.0p 0
+ 6385.0p {vdd} 6427.5p {vdd} 6447.5p 0 6552.5p 0 6572.5p {vdd} 6615.0p {vdd} 6635.0p 0 6677.5p 0
+ 6697.5p {vdd} 6865.0p {vdd} 6885.0p 0 6927.5p 0 6947.5p {vdd} 7115.0p {vdd} 7135.0p 0 7240.0p 0
+ 7260.0p {vdd} 7365.0p {vdd} 7385.0p 0 7490.0p 0 7510.0p {vdd} 7552.5p {vdd} 7572.5p 0 7615.0p 0
+ 7635.0p {vdd} 7677.5p {vdd} 7697.5p 0 7740.0p 0 7760.0p {vdd} 7802.5p {vdd} 7822.5p 0 7865.0p 0
+ 7885.0p {vdd} 7937.5p {vdd}) r=0
Rdq dq_src dq_pre 50
Voe oe_src 0 {vdd}
Roe oe_src oe 50
Xtx dq_pre oe dram_dq vddq vdd 0 dram_tx
Xesd_near dram_dq vddq 0 pad_esd
Xchannel dram_dq pad dram_agg pad_agg dram_dqs_t pad_dqs_t dram_dqs_c pad_dqs_c 0 channel
Xesd pad vddq 0 pad_esd
Vodt odt_src 0 {vdd}
Rodt odt_src odt_en 50
Xodt pad odt_en 0 odt

* Quiet lines of the channel, terminated at both ends
Ragg_near dram_agg 0 40
Ragg_far pad_agg 0 40
Rdqs_t_near dram_dqs_t 0 40
Rdqs_t_far pad_dqs_t 0 40
Rdqs_c_near dram_dqs_c 0 40
Rdqs_c_far pad_dqs_c 0 40

* Code from the logic through 1 kohm and a code driver a bit
* Code 31 until 30 ns, then 32, 31, 0, 63 and 0 for 40 ns each. The five low bits switch together.
Vlow low_src 0 pwl(0 {vdd} 30n {vdd} 30.02n 0 70n 0 70.02n {vdd} 110n {vdd} 110.02n 0 150n 0 150.02n {vdd} 190n {vdd} 190.02n 0)
Vhigh high_src 0 pwl(0 0 30n 0 30.02n {vdd} 70n {vdd} 70.02n 0 150n 0 150.02n {vdd} 190n {vdd} 190.02n 0)
Rc0 low_src c0_in 1k
Rc1 low_src c1_in 1k
Rc2 low_src c2_in 1k
Rc3 low_src c3_in 1k
Rc4 low_src c4_in 1k
Rc5 high_src c5_in 1k
Xc0 c0_in code0 vdd 0 code_drive
Xc1 c1_in code1 vdd 0 code_drive
Xc2 c2_in code2 vdd 0 code_drive
Xc3 c3_in code3 vdd 0 code_drive
Xc4 c4_in code4 vdd 0 code_drive
Xc5 c5_in code5 vdd 0 code_drive
Cw_code0 code0 0 {0.15f*wire*cscale}
Cw_code1 code1 0 {0.15f*wire*cscale}
Cw_code2 code2 0 {0.15f*wire*cscale}
Cw_code3 code3 0 {0.15f*wire*cscale}
Cw_code4 code4 0 {0.15f*wire*cscale}
Cw_code5 code5 0 {0.15f*wire*cscale}

* DAC and the DQ receiver, as in the lane
* The receiver sits at the far end of the bias line as DQ0, and the DQS receiver's tails at the centre.
Xdac code5 code4 code3 code2 code1 code0 vref vdd vddq_dac 0 vref_dac
Xbias ibias vdd 0 rx_bias
Xline ibias dq_bias vdd 0 bias_line
Xdqs_tails ibias vdd 0 rx_tail_load
Xrx pad vref rx_out rx_outb dq_bias vdd 0 rx
Cw_rx_out rx_out 0 {0.15f*wire*cscale}
Cw_rx_outb rx_outb 0 {0.15f*wire*cscale}

* Deskew input on the receiver output, 4+4 fins
Nload_p vdd rx_out vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nload_n 0 rx_out 0 0 nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* Start vref at the ladder level of code 31, since the run begins from zero
.ic v(vref)={vddq*(1433+49.75*31)/(7433+63*49.75+1433)}

* Cap the step at 4 ps, about 16 points a bit, to follow the kickback between pad edges
* A 2 ps cap moves the settling time and the ripple by less than 0.3 percent at ss_cold and ss_hot.
* Newton tolerances of 0.1 mV and 1 nA: timing moves by under 0.1 ps, and each time point takes fewer iterations
.options klu vntol=1e-4 abstol=1e-9
.tran 1p 230n 0 4p uic

.control
save v(vref) v(pad)
run

* Final level of each code, the mean of its last 10 ns
meas tran level32 avg v(vref) from=60n to=70n
meas tran level31 avg v(vref) from=100n to=110n
meas tran level0 avg v(vref) from=140n to=150n
meas tran level63 avg v(vref) from=180n to=190n
meas tran level0_end avg v(vref) from=220n to=230n

* Take the smaller of the mid-scale step and the mean step
let step_mid = level32 - level31
let step_mean = (level63 - level0) / 63
let step = step_mid
if step_mean < step_mid
  let step = step_mean
end
let band = 0.5 * step
let step_mv = 1e3 * step

* Settle: the last sample outside half a step of the final level, from the code edge
let away = abs(v(vref) - level32) gt band
let inside = (time gt 30.01e-9) and (time lt 70e-9)
let settle_mid_up_ns = 1e9 * (vecmax(time * away * inside) - 30.01e-9)
let away = abs(v(vref) - level31) gt band
let inside = (time gt 70.01e-9) and (time lt 110e-9)
let settle_mid_down_ns = 1e9 * (vecmax(time * away * inside) - 70.01e-9)
let away = abs(v(vref) - level63) gt band
let inside = (time gt 150.01e-9) and (time lt 190e-9)
let settle_full_up_ns = 1e9 * (vecmax(time * away * inside) - 150.01e-9)
let away = abs(v(vref) - level0_end) gt band
let inside = (time gt 190.01e-9) and (time lt 230e-9)
let settle_full_down_ns = 1e9 * (vecmax(time * away * inside) - 190.01e-9)
compose settles values $&settle_mid_up_ns $&settle_mid_down_ns $&settle_full_up_ns $&settle_full_down_ns
let settle_ns = vecmax(settles)

* Kickback ripple, peak to peak over the last 10 ns of each code
meas tran ripple32 pp v(vref) from=60n to=70n
meas tran ripple31 pp v(vref) from=100n to=110n
meas tran ripple0 pp v(vref) from=140n to=150n
meas tran ripple63 pp v(vref) from=180n to=190n
meas tran ripple0_end pp v(vref) from=220n to=230n
compose ripples values $&ripple32 $&ripple31 $&ripple0 $&ripple63 $&ripple0_end
let ripple_mv = 1e3 * vecmax(ripples)

* Print the figures only for a DAC that steps up with the code
if step le 0
  echo "error: vref does not rise from code 31 to 32 and from 0 to 63"
else
  print settle_mid_up_ns settle_mid_down_ns settle_full_up_ns settle_full_down_ns
  print settle_ns ripple_mv step_mv
end
.endc

.end
