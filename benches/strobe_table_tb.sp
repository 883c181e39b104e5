Strobe delay from the delay line input to clk_r at stepped codes

* Supply
Vdd vdd 0 {vdd}

* stimulus begin
* Written by kouread/blocks.py (python3 -m kouread.blocks decks); edit the generator
* Strobe from 300 ps on, codes stepped while it runs
Vclk clk_src 0 pulse(0 {vdd} 300p 12p 12p 50.5p 125p)
Vp0 p0_src 0 pwl(
+ 0 0 1865.0000p 0 1885.0000p {vdd} 2240.0000p {vdd} 2260.0000p 0 2615.0000p 0 2635.0000p {vdd} 2990.0000p {vdd}
+ 3010.0000p 0 3365.0000p 0 3385.0000p {vdd} 3740.0000p {vdd} 3760.0000p 0 4115.0000p 0 4135.0000p {vdd} 4490.0000p {vdd}
+ 4510.0000p 0 4865.0000p 0 4885.0000p {vdd} 5240.0000p {vdd} 5260.0000p 0 5615.0000p 0 5635.0000p {vdd} 5990.0000p {vdd}
+ 6010.0000p 0 6365.0000p 0 6385.0000p {vdd} 6740.0000p {vdd} 6760.0000p 0 7115.0000p 0 7135.0000p {vdd} 7490.0000p {vdd}
+ 7510.0000p 0 11615.0000p 0 11635.0000p {vdd})
Vp1 p1_src 0 pwl(
+ 0 0 2240.0000p 0 2260.0000p {vdd} 2990.0000p {vdd} 3010.0000p 0 3740.0000p 0 3760.0000p {vdd} 4490.0000p {vdd}
+ 4510.0000p 0 5240.0000p 0 5260.0000p {vdd} 5990.0000p {vdd} 6010.0000p 0 6740.0000p 0 6760.0000p {vdd} 7490.0000p {vdd}
+ 7510.0000p 0 11615.0000p 0 11635.0000p {vdd})
Vp2 p2_src 0 pwl(
+ 0 0 2990.0000p 0 3010.0000p {vdd} 4490.0000p {vdd} 4510.0000p 0 5990.0000p 0 6010.0000p {vdd} 7490.0000p {vdd}
+ 7510.0000p 0 11615.0000p 0 11635.0000p {vdd})
Vt0 t0_src 0 pwl(
+ 0 0 740.0000p 0 760.0000p {vdd} 1115.0000p {vdd} 1135.0000p 0 1490.0000p 0 1510.0000p {vdd} 4490.0000p {vdd}
+ 4510.0000p 0 7490.0000p 0 7510.0000p {vdd} 7865.0000p {vdd} 7885.0000p 0 8240.0000p 0 8260.0000p {vdd} 8615.0000p {vdd}
+ 8635.0000p 0 8990.0000p 0 9010.0000p {vdd} 9365.0000p {vdd} 9385.0000p 0 9740.0000p 0 9760.0000p {vdd} 10115.0000p {vdd}
+ 10135.0000p 0 10490.0000p 0 10510.0000p {vdd} 10865.0000p {vdd} 10885.0000p 0 11240.0000p 0 11260.0000p {vdd})
Vt1 t1_src 0 pwl(
+ 0 0 1115.0000p 0 1135.0000p {vdd} 4490.0000p {vdd} 4510.0000p 0 7865.0000p 0 7885.0000p {vdd} 8615.0000p {vdd}
+ 8635.0000p 0 9365.0000p 0 9385.0000p {vdd} 10115.0000p {vdd} 10135.0000p 0 10865.0000p 0 10885.0000p {vdd})
Vt2 t2_src 0 pwl(
+ 0 0 4490.0000p 0 4510.0000p {vdd} 8615.0000p {vdd} 8635.0000p 0 10115.0000p 0 10135.0000p {vdd})
Vt3 t3_src 0 pwl(
+ 0 0 8615.0000p 0 8635.0000p {vdd})
.tran 1p 12100p 0 1p uic
* stimulus end

* Strobe through an inverter pair, as from the gate output
Nclk1p clk_mid clk_src vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk1n clk_mid clk_src 0 0 nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk2p in clk_mid vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk2n in clk_mid 0 0 nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Cw_clk_mid clk_mid 0 {0.15f*wire*cscale}
Cw_in in 0 {0.15f*wire*cscale}

* Code bits through 1 kohm and a code driver each, code[6:3] = t3..t0 and code[2:0] = p2..p0
Rt3 t3_src t3_in 1k
Rt2 t2_src t2_in 1k
Rt1 t1_src t1_in 1k
Rt0 t0_src t0_in 1k
Rp2 p2_src p2_in 1k
Rp1 p1_src p1_in 1k
Rp0 p0_src p0_in 1k
Xt3 t3_in t3 vdd 0 code_drive
Xt2 t2_in t2 vdd 0 code_drive
Xt1 t1_in t1 vdd 0 code_drive
Xt0 t0_in t0 vdd 0 code_drive
Xp2 p2_in p2 vdd 0 code_drive
Xp1 p1_in p1 vdd 0 code_drive
Xp0 p0_in p0 vdd 0 code_drive

* Strobe path
Xdelay in t3 t2 t1 t0 out_even out_odd vdd 0 dqs_delay
Xpi out_even out_odd t0 p2 p1 p0 pi_out pi_outb vdd 0 pi
Xbuf pi_out clk_r clk_f vdd 0 clk_buf

* Sampler clock pins: one slice's two samplers and the other seven slices
Xsampler_r clk_r vdd 0 qr qrb vdd 0 sampler
Xsampler_f clk_f vdd 0 qf qfb vdd 0 sampler
Xload_r clk_r vdd 0 clock_load
Xload_f clk_f vdd 0 clock_load

* Divider clock pin: its clock inverter and the four toggle flop gates on clk
* The divider itself would need its gate controls, and only its pin loads the buffer.
Ndivip div_ckf clk_r vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ndivin div_ckf clk_r 0 0 nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ndivtp1 div_a clk_r div_a vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndivtn1 div_b clk_r div_b 0 nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndivtp2 div_c clk_r div_c vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndivtn2 div_d clk_r div_d 0 nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndivlp div_ckf_load div_ckf vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ndivln div_ckf_load div_ckf 0 0 nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Cw_div_ckf div_ckf 0 {0.15f*wire*cscale}
Cw_div_ckf_load div_ckf_load 0 {0.15f*wire*cscale}
Rdiv_a div_a vdd 1meg
Rdiv_b div_b 0 1meg
Rdiv_c div_c vdd 1meg
Rdiv_d div_d 0 1meg

.control
save v(in) v(clk_r) v(t0) v(p0)
run
write strobe_table_tb.raw
quit
.endc

.end
