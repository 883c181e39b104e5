Strobe delay from the delay line input to clk_r at stepped codes

* Supply
Vdd vdd 0 {vdd}

* stimulus begin
* Written by kouread/blocks.py (python3 -m kouread.blocks decks); edit the generator
* Strobe from 300 ps on, codes stepped while it runs
Vclk clk_src 0 pulse(0 {vdd} 300p 12p 12p 50.5p 125p)
Vp0 p0_src 0 pwl(
+ 0 0 1561.6488p 0 1581.6488p {vdd} 1687.6425p {vdd} 1707.6425p 0 1813.6362p 0 1833.6362p {vdd} 1939.6299p {vdd}
+ 1959.6299p 0 2190.6236p 0 2210.6236p {vdd} 2316.6173p {vdd} 2336.6173p 0 2442.6110p 0 2462.6110p {vdd} 2568.6047p {vdd}
+ 2588.6047p 0 2944.5984p 0 2964.5984p {vdd} 3070.5921p {vdd} 3090.5921p 0 3196.5858p 0 3216.5858p {vdd} 3322.5795p {vdd}
+ 3342.5795p 0 3573.5732p 0 3593.5732p {vdd} 3699.5669p {vdd} 3719.5669p 0 3825.5606p 0 3845.5606p {vdd} 3951.5543p {vdd}
+ 3971.5543p 0 7032.0441p 0 7052.0441p {vdd})
Vp1 p1_src 0 pwl(
+ 0 0 1687.6425p 0 1707.6425p {vdd} 1939.6299p {vdd} 1959.6299p 0 2316.6173p 0 2336.6173p {vdd} 2568.6047p {vdd}
+ 2588.6047p 0 3070.5921p 0 3090.5921p {vdd} 3322.5795p {vdd} 3342.5795p 0 3699.5669p 0 3719.5669p {vdd} 3951.5543p {vdd}
+ 3971.5543p 0 7032.0441p 0 7052.0441p {vdd})
Vp2 p2_src 0 pwl(
+ 0 0 1939.6299p 0 1959.6299p {vdd} 2568.6047p {vdd} 2588.6047p 0 3322.5795p 0 3342.5795p {vdd} 3951.5543p {vdd}
+ 3971.5543p 0 7032.0441p 0 7052.0441p {vdd})
Vt0 t0_src 0 pwl(
+ 0 0 787.8000p 0 807.8000p {vdd} 1045.7496p {vdd} 1065.7496p 0 1303.6992p 0 1323.6992p {vdd} 2568.6047p {vdd}
+ 2588.6047p 0 3951.5543p 0 3971.5543p {vdd} 4202.5480p {vdd} 4222.5480p 0 4460.4976p 0 4480.4976p {vdd} 4718.4472p {vdd}
+ 4738.4472p 0 5101.3969p 0 5121.3969p {vdd} 5359.3465p {vdd} 5379.3465p 0 5617.2961p 0 5637.2961p {vdd} 5875.2457p {vdd}
+ 5895.2457p 0 6258.1953p 0 6278.1953p {vdd} 6516.1449p {vdd} 6536.1449p 0 6774.0945p 0 6794.0945p {vdd})
Vt1 t1_src 0 pwl(
+ 0 0 1045.7496p 0 1065.7496p {vdd} 2568.6047p {vdd} 2588.6047p 0 4202.5480p 0 4222.5480p {vdd} 4718.4472p {vdd}
+ 4738.4472p 0 5359.3465p 0 5379.3465p {vdd} 5875.2457p {vdd} 5895.2457p 0 6516.1449p 0 6536.1449p {vdd})
Vt2 t2_src 0 pwl(
+ 0 0 2568.6047p 0 2588.6047p {vdd} 4718.4472p {vdd} 4738.4472p 0 5875.2457p 0 5895.2457p {vdd})
Vt3 t3_src 0 pwl(
+ 0 0 4718.4472p 0 4738.4472p {vdd})
.tran 1p 7394p 0 1p uic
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
Xbuf pi_out trunk_r trunk_f vdd 0 clk_buf

* Sampler clocks: the far slice's two samplers and the other seven slices on the byte's routes
Xsampler_r clk_r vdd 0 qr qrb vdd 0 sampler
Xsampler_f clk_f vdd 0 qf qfb vdd 0 sampler
Xroute_r trunk_f clk_r_near clk_r vdd 0 clock_load
Xroute_f trunk_r clk_f_near clk_f vdd 0 clock_load

* Divider clock pin: its clock inverter and the four toggle flop gates on clk
* The divider itself would need its gate controls, and only its pin loads the buffer.
Ndivip div_ckf trunk_r vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ndivin div_ckf trunk_r 0 0 nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ndivtp1 div_a trunk_r div_a vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndivtn1 div_b trunk_r div_b 0 nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndivtp2 div_c trunk_r div_c vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndivtn2 div_d trunk_r div_d 0 nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndivlp div_ckf_load div_ckf vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ndivln div_ckf_load div_ckf 0 0 nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Cw_div_ckf div_ckf 0 {0.15f*wire*cscale}
Cw_div_ckf_load div_ckf_load 0 {0.15f*wire*cscale}
Rdiv_a div_a vdd 1meg
Rdiv_b div_b 0 1meg
Rdiv_c div_c vdd 1meg
Rdiv_d div_d 0 1meg

* KLU takes about 9% off this deck and moves no delay by more than 1e-7 ps
* Newton tolerances of 0.1 mV and 1 nA: timing moves by under 0.1 ps, and each time point takes fewer iterations
.options klu vntol=1e-4 abstol=1e-9

.control
save v(in) v(clk_r) v(t0) v(p0)
run
write strobe_table_tb.raw
quit
.endc

.end
