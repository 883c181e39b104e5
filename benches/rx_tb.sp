* Receiver transient: PRBS7 DQ and 8 GHz DQS

* Supplies
vsupply vdd 0 {vdd}
vreceiver vddrx 0 {vdd}
vio vddq 0 {vddq}

* PRBS7 at 16 Gb/s from 500 ps, 15 ps edges
* The first 16 bits settle the channel, and bits 16 to 142 are one whole PRBS7 period, so every
* transition of the pattern appears exactly once. The DQ pad sees the DRAM driver (vddq behind 40 ohm),
* 40 ohm termination and a single-pole stand-in for the channel (1.46 pF on 20 ohm, 5 dB at 8 GHz).
* The DQS pair sees the same network on both lines.
vdata data 0 pwl(
+ 0 0 500p 0 875.0p 0 890.0p {vddq}
+ 937.5p {vddq} 952.5p 0 1250.0p 0 1265.0p {vddq}
+ 1375.0p {vddq} 1390.0p 0 1625.0p 0 1640.0p {vddq}
+ 1687.5p {vddq} 1702.5p 0 1750.0p 0 1765.0p {vddq}
+ 1812.5p {vddq} 1827.5p 0 2000.0p 0 2015.0p {vddq}
+ 2250.0p {vddq} 2265.0p 0 2375.0p 0 2390.0p {vddq}
+ 2437.5p {vddq} 2452.5p 0 2625.0p 0 2640.0p {vddq}
+ 2687.5p {vddq} 2702.5p 0 2750.0p 0 2765.0p {vddq}
+ 2875.0p {vddq} 2890.0p 0 3000.0p 0 3015.0p {vddq}
+ 3187.5p {vddq} 3202.5p 0 3250.0p 0 3265.0p {vddq}
+ 3312.5p {vddq} 3327.5p 0 3375.0p 0 3390.0p {vddq}
+ 3437.5p {vddq} 3452.5p 0 3562.5p 0 3577.5p {vddq}
+ 3875.0p {vddq} 3890.0p 0 3937.5p 0 3952.5p {vddq}
+ 4000.0p {vddq} 4015.0p 0 4250.0p 0 4265.0p {vddq}
+ 4437.5p {vddq} 4452.5p 0 4625.0p 0 4640.0p {vddq}
+ 4687.5p {vddq} 4702.5p 0 4812.5p 0 4827.5p {vddq}
+ 4875.0p {vddq} 4890.0p 0 5000.0p 0 5015.0p {vddq}
+ 5125.0p {vddq} 5140.0p 0 5187.5p 0 5202.5p {vddq}
+ 5312.5p {vddq} 5327.5p 0 5375.0p 0 5390.0p {vddq}
+ 5437.5p {vddq} 5452.5p 0 5500.0p 0 5515.0p {vddq}
+ 5625.0p {vddq} 5640.0p 0 5687.5p 0 5702.5p {vddq}
+ 5937.5p {vddq} 5952.5p 0 6000.0p 0 6015.0p {vddq}
+ 6125.0p {vddq} 6140.0p 0 6312.5p 0 6327.5p {vddq}
+ 6437.5p {vddq} 6452.5p 0 6500.0p 0 6515.0p {vddq}
+ 6562.5p {vddq} 6577.5p 0 6687.5p 0 6702.5p {vddq}
+ 6750.0p {vddq} 6765.0p 0 6812.5p 0 6827.5p {vddq}
+ 7000.0p {vddq} 7015.0p 0 7062.5p 0 7077.5p {vddq}
+ 7250.0p {vddq} 7265.0p 0 7375.0p 0 7390.0p {vddq}
+ 7500.0p {vddq} 7515.0p 0 7625.0p 0 7640.0p {vddq}
+ 7687.5p {vddq} 7702.5p 0 7750.0p 0 7765.0p {vddq}
+ 7812.5p {vddq} 7827.5p 0 7875.0p 0 7890.0p {vddq}
+ 7937.5p {vddq} 7952.5p 0 8000.0p 0 8015.0p {vddq}
+ 8437.5p {vddq} 8452.5p 0 8812.5p 0 8827.5p {vddq}
+ 8875.0p {vddq} 8890.0p 0 9187.5p 0 9202.5p {vddq}
+ 9312.5p {vddq} 9327.5p 0 )
Rdriver data dq 40
Rterm dq 0 40
Cchannel dq 0 1.46p

* VREF at 125 mV from a divider on vddq
Rtop vddq vref 3k
Rbottom vref 0 1k
Cvref vref 0 100f

* DQS pair at 8 GHz
vstrobet strobet 0 pulse(0 {vddq} 500p 15p 15p 47.5p 125p)
vstrobec strobec 0 pulse({vddq} 0 500p 15p 15p 47.5p 125p)
Rdrivert strobet dqst 40
Rtermt dqst 0 40
Cchannelt dqst 0 1.46p
Rdrivec strobec dqsc 40
Rtermc dqsc 0 40
Cchannelc dqsc 0 1.46p

* Receivers and the byte bias
* The DQ receiver sits at the far end of the bias line as DQ0, the DQS receiver at its centre
* beside rx_bias, and the line holds the tails of the seven other DQ receivers.
xbias ibias vdd 0 rx_bias
xline ibias dq_bias vdd 0 bias_line
xdq dq vref out outb dq_bias vddrx 0 rx
xdqs dqst dqsc sout soutb ibias vdd 0 rx

* Next-stage inverters, 4+4 fins, on every output
Nloadn1 next1 out 0 0 nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nloadp1 next1 out vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nloadn2 next2 outb 0 0 nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nloadp2 next2 outb vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nloadn3 next3 sout 0 0 nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nloadp3 next3 sout vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nloadn4 next4 soutb 0 0 nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nloadp4 next4 soutb vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Cwire1 out 0 {0.15f*wire*cscale}
Cwire2 outb 0 {0.15f*wire*cscale}
Cwire3 sout 0 {0.15f*wire*cscale}
Cwire4 soutb 0 {0.15f*wire*cscale}
Cnext1 next1 0 1f
Cnext2 next2 0 1f
Cnext3 next3 0 1f
Cnext4 next4 0 1f

.tran 0.25p 9.6n

.control
run
write rx_tb.raw v(dq) v(vref) v(out) v(outb) v(dqst) v(dqsc) v(sout) v(soutb) v(vdd) v(vddrx) i(vreceiver) v(xdq.ap) v(xdq.an) v(xdq.bp) v(xdq.bn) v(ibias)
.endc

.end
