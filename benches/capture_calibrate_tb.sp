Clock and data pin delays of the capture sweep's drivers

* Supply
Vdd vdd 0 {vdd}

* stimulus begin
* Written by kouread/blocks.py (python3 -m kouread.blocks decks); edit the generator
* Four strobe cycles from 200 ps, and one data pulse between them
Vstrobe strobe_src 0 pulse(0 {vdd} 200p 12p 12p 50.5p 125p 4)
Rstrobe strobe_src strobe_in 50
Vinp_b inp_b_src 0 pwl(
+ 0 {vdd} 414.0000p {vdd} 426.0000p 0 574.0000p 0 586.0000p {vdd})
Rinp_b inp_b_src inp_b 50
Vinn_b inn_b_src 0 pwl(
+ 0 0 414.0000p 0 426.0000p {vdd} 574.0000p {vdd} 586.0000p 0)
Rinn_b inn_b_src inn_b 50
.tran 1p 900p 0 1p uic
* stimulus end

* Strobe as the interpolator drives it, into the sampler clock buffer
Xstrobe strobe_in strobe vdd 0 code_drive
Xclk_buf strobe clk_r clk_f vdd 0 clk_buf

* Data pins as the deskew output drives them
* Each pin's inverter takes the complement of that pin's level
.subckt data_driver inp_b inn_b inp inn vdd vss
Ntp inp inp_b vdd vdd pmos_slvt l=20n nfin=5 asej={aj(5)} adej={aj(5)} psej={pj(5)} pdej={pj(5)}
Ntn inp inp_b vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncp inn inn_b vdd vdd pmos_slvt l=20n nfin=5 asej={aj(5)} adej={aj(5)} psej={pj(5)} pdej={pj(5)}
Ncn inn inn_b vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nkfp inn inp vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nkfn inn inp vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nkrp inp inn vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nkrn inp inn vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Cw_inp inp vss {0.15f*wire*cscale}
Cw_inn inn vss {0.15f*wire*cscale}
.ends data_driver
Xdata inp_b inn_b inp inn vdd 0 data_driver

* Clock fan-out: the far slice's samplers, the other seven slices on the route and the divider clock pin
* The sampler outputs stay open, since nothing after them reaches the pins timed here.
Xsampler_r clk_r0 inp inn dr drb vdd 0 sampler
Xsampler_f clk_f0 inp inn df dfb vdd 0 sampler
Xload_r clk_f clk_r1 clk_r0 vdd 0 clock_load
Xload_f clk_r clk_f1 clk_f0 vdd 0 clock_load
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

* Newton tolerances of 0.1 mV and 1 nA: timing moves by under 0.1 ps, and each time point takes fewer iterations
.options vntol=1e-4 abstol=1e-9

.control
save v(strobe_src) v(inp_b_src) v(clk_r0) v(clk_f0) v(inp) v(inn)
run
write capture_calibrate_tb.raw
quit
.endc

.end
