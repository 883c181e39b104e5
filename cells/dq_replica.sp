* DQ replica of the strobe path

* Mux stage of dqs_delay with its select at tap 0
* Branch a passes the input. Branch b is off and its inputs are parked at the rail that turns
* the outer device on, so no stack node floats and both junctions stay on the output.
.subckt dq_replica_mux in out vdd vss fins=4
Napa up_a in vdd vdd pmos_slvt l=20n nfin={fins} asej={aj(fins)} adej={aj(fins)} psej={pj(fins)} pdej={pj(fins)}
Nape out vss up_a vdd pmos_slvt l=20n nfin={fins} asej={aj(fins)} adej={aj(fins)} psej={pj(fins)} pdej={pj(fins)}
Nane out vdd down_a vss nmos_slvt l=20n nfin={fins} asej={aj(fins)} adej={aj(fins)} psej={pj(fins)} pdej={pj(fins)}
Nana down_a in vss vss nmos_slvt l=20n nfin={fins} asej={aj(fins)} adej={aj(fins)} psej={pj(fins)} pdej={pj(fins)}
Nbpe out vdd up_b vdd pmos_slvt l=20n nfin={fins} asej={aj(fins)} adej={aj(fins)} psej={pj(fins)} pdej={pj(fins)}
Nbne out vss down_b vss nmos_slvt l=20n nfin={fins} asej={aj(fins)} adej={aj(fins)} psej={pj(fins)} pdej={pj(fins)}
Nbpa up_b vss vdd vdd pmos_slvt l=20n nfin={fins} asej={aj(fins)} adej={aj(fins)} psej={pj(fins)} pdej={pj(fins)}
Nbna down_b vdd vss vss nmos_slvt l=20n nfin={fins} asej={aj(fins)} adej={aj(fins)} psej={pj(fins)} pdej={pj(fins)}
Cw_up_a up_a vss {0.15f*wire*cscale}
Cw_down_a down_a vss {0.15f*wire*cscale}
Cw_up_b up_b vss {0.15f*wire*cscale}
Cw_down_b down_b vss {0.15f*wire*cscale}
.ends dq_replica_mux

* Interpolator unit of pi on even, its odd half disabled and parked
.subckt dq_replica_unit even mix vdd vss fins=2
Nope mix vdd up_odd vdd pmos_slvt l=20n nfin={fins} asej={aj(fins)} adej={aj(fins)} psej={pj(fins)} pdej={pj(fins)}
None mix vss down_odd vss nmos_slvt l=20n nfin={fins} asej={aj(fins)} adej={aj(fins)} psej={pj(fins)} pdej={pj(fins)}
Nepa up_even even vdd vdd pmos_slvt l=20n nfin={fins} asej={aj(fins)} adej={aj(fins)} psej={pj(fins)} pdej={pj(fins)}
Nepe mix vss up_even vdd pmos_slvt l=20n nfin={fins} asej={aj(fins)} adej={aj(fins)} psej={pj(fins)} pdej={pj(fins)}
Nene mix vdd down_even vss nmos_slvt l=20n nfin={fins} asej={aj(fins)} adej={aj(fins)} psej={pj(fins)} pdej={pj(fins)}
Nena down_even even vss vss nmos_slvt l=20n nfin={fins} asej={aj(fins)} adej={aj(fins)} psej={pj(fins)} pdej={pj(fins)}
Nopa up_odd vss vdd vdd pmos_slvt l=20n nfin={fins} asej={aj(fins)} adej={aj(fins)} psej={pj(fins)} pdej={pj(fins)}
Nona down_odd vdd vss vss nmos_slvt l=20n nfin={fins} asej={aj(fins)} adej={aj(fins)} psej={pj(fins)} pdej={pj(fins)}
Cw_up_odd up_odd vss {0.15f*wire*cscale}
Cw_down_odd down_odd vss {0.15f*wire*cscale}
Cw_up_even up_even vss {0.15f*wire*cscale}
Cw_down_even down_even vss {0.15f*wire*cscale}
.ends dq_replica_unit

* 12.5 um of clock route, as clock_section
.subckt dq_replica_section a b vss
Ca a vss {0.5*12.5*0.27f*wire*cscale}
Rab a b {12.5*2.51*rscale}
Cb b vss {0.5*12.5*0.27f*wire*cscale}
.ends dq_replica_section

* Tee repeater, as clock_repeater
.subckt dq_replica_repeater in out vdd vss
Np out in vdd vdd pmos_slvt l=20n nfin=96 asej={aj(96)} adej={aj(96)} psej={pj(96)} pdej={pj(96)} $ 96 fins: as clock_repeater
Nn out in vss vss nmos_slvt l=20n nfin=96 asej={aj(96)} adej={aj(96)} psej={pj(96)} pdej={pj(96)}
.ends dq_replica_repeater

* Sampler clock pin, as clock_pin
.subckt dq_replica_clock_pin clk vdd vss
Nck1p clkb clk vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ 4 fins: the sampler's clock input inverter
Nck1n clkb clk vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nck2p vdd clkb vdd vdd pmos_slvt l=20n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)} $ 12 fins: gates of its second stage
Nck2n vss clkb vss vss nmos_slvt l=20n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)}
Cw_clkb clkb vss {0.15f*wire*cscale}
.ends dq_replica_clock_pin

* Route of one sampler clock with a clock pin on each of its eight taps, as clock_route
* t0 is the far slice.
.subckt dq_replica_route trunk t0 vdd vss
Xleft1 trunk left1 vss dq_replica_section
Xleft2 left1 left2 vss dq_replica_section
Xleft3 left2 left3 vss dq_replica_section
Xleft4 left3 left4 vss dq_replica_section
Xleft5 left4 left5 vss dq_replica_section
Xleft6 left5 left_in vss dq_replica_section
Xleft_repeater left_in left_tee vdd vss dq_replica_repeater
Xt1 left_tee t1 vss dq_replica_section
Xt0a t1 t0a vss dq_replica_section
Xt0b t0a t0 vss dq_replica_section
Xt2 left_tee t2 vss dq_replica_section
Xt3a t2 t3a vss dq_replica_section
Xt3b t3a t3 vss dq_replica_section
Xright1 trunk right1 vss dq_replica_section
Xright2 right1 right2 vss dq_replica_section
Xright3 right2 right3 vss dq_replica_section
Xright4 right3 right4 vss dq_replica_section
Xright5 right4 right5 vss dq_replica_section
Xright6 right5 right_in vss dq_replica_section
Xright_repeater right_in right_tee vdd vss dq_replica_repeater
Xt5 right_tee t5 vss dq_replica_section
Xt4a t5 t4a vss dq_replica_section
Xt4b t4a t4 vss dq_replica_section
Xt6 right_tee t6 vss dq_replica_section
Xt7a t6 t7a vss dq_replica_section
Xt7b t7a t7 vss dq_replica_section
Xpin0 t0 vdd vss dq_replica_clock_pin
Xpin1 t1 vdd vss dq_replica_clock_pin
Xpin2 t2 vdd vss dq_replica_clock_pin
Xpin3 t3 vdd vss dq_replica_clock_pin
Xpin4 t4 vdd vss dq_replica_clock_pin
Xpin5 t5 vdd vss dq_replica_clock_pin
Xpin6 t6 vdd vss dq_replica_clock_pin
Xpin7 t7 vdd vss dq_replica_clock_pin
.ends dq_replica_route

* Each device copies one in dqs_gate held open, dqs_delay at tap 0, pi with every unit on
* even, clk_buf, or the byte's sampler clock routes with their clock pins. A change to one of
* those stages must be copied here, and tests/test_replica.py fails until it is.
.subckt dq_replica in out vdd vss

* Strobe gate, held open
* opened is tied high, so the pass NAND and the output inverter follow in. The set NOR of the
* open latch hangs on in as in dqs_gate, with its armed_b input parked.
Ngpa_set g_set in g_set_stack vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: dqs_gate open latch
Ngpb_set g_set_stack vss vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ngna_set g_set in vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ngpa_pass g_out_b in vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ 3 fins: dqs_gate pass NAND
Ngpb_pass g_out_b vdd vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ngna_pass g_out_b in g_pass_stack vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ngnb_pass g_pass_stack vdd vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ngp_out gate_out g_out_b vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ 4 fins: dqs_gate output
Ngn_out gate_out g_out_b vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* Strobe delay, tap 0 through the even mux
Ndbuf1p d_inb gate_out vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ 4 fins: dqs_delay input buffer
Ndbuf1n d_inb gate_out vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ndbuf2p d_tap0 d_inb vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ndbuf2n d_tap0 d_inb vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ndtap1ap d_mid1 d_tap0 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ 4 fins: first tap stage, a load on tap 0
Ndtap1an d_mid1 d_tap0 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ndtb0p d_tb0 d_tap0 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ 3 fins: tap buffer
Ndtb0n d_tb0 d_tap0 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nddum0p d_dummy0 d_tb0 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ 4 fins: the odd mux input on the tap buffer
Nddum0n d_dummy0 d_tb0 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Xmux0 d_tb0 d_e0_0 vdd vss dq_replica_mux fins=4 $ 4 fins: as the first three mux stages
Xmux1 d_e0_0 d_e1_0 vdd vss dq_replica_mux fins=4
Xmux2 d_e1_0 d_e2_0 vdd vss dq_replica_mux fins=4
Xmux3 d_e2_0 d_e3_0 vdd vss dq_replica_mux fins=6 $ 6 fins: as the last mux stage
Ndevendrvp even d_e3_0 vdd vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)} $ 6 fins: dqs_delay output driver
Ndevendrvn even d_e3_0 vss vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}

* Interpolator, all units on even
Xunit0 even p_mix vdd vss dq_replica_unit fins=2 $ 2, 2, 4 and 8 fins: the binary units of pi
Xunit1 even p_mix vdd vss dq_replica_unit fins=2
Xunit2 even p_mix vdd vss dq_replica_unit fins=4
Xunit3 even p_mix vdd vss dq_replica_unit fins=8
Npoutap pi_out p_mix vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ 4 fins: pi output
Npoutan pi_out p_mix vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Npoutbp p_outb pi_out vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: pi complement output
Npoutbn p_outb pi_out vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Clock buffer, both sides, because the cross-coupled pairs set the clk_f edge
Ncr1p c_r1 pi_out vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ 4 fins: clk_buf split
Ncr1n c_r1 pi_out vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncr2p c_r2 c_r1 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncr2n c_r2 c_r1 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncpassn pi_out vdd c_f0 vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncpassp pi_out vss c_f0 vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncf1p c_f1 c_f0 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncf1n c_f1 c_f0 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncx1rfp c_f1 c_r2 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: clk_buf cross-coupled pairs
Ncx1rfn c_f1 c_r2 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncx1frp c_r2 c_f1 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncx1frn c_r2 c_f1 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncr3p c_r3 c_r2 vdd vdd pmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)} $ 32 fins: clk_buf predrivers
Ncr3n c_r3 c_r2 vss vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Ncf3p c_f3 c_f1 vdd vdd pmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Ncf3n c_f3 c_f1 vss vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Ncx2rfp c_f3 c_r3 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncx2rfn c_f3 c_r3 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncx2frp c_r3 c_f3 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncx2frn c_r3 c_f3 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncrdrvp clk_r c_r3 vdd vdd pmos_slvt l=20n nfin=128 asej={aj(128)} adej={aj(128)} psej={pj(128)} pdej={pj(128)} $ 128 fins: clk_buf drivers
Ncrdrvn clk_r c_r3 vss vss nmos_slvt l=20n nfin=128 asej={aj(128)} adej={aj(128)} psej={pj(128)} pdej={pj(128)}
Ncfdrvp clk_f c_f3 vdd vdd pmos_slvt l=20n nfin=128 asej={aj(128)} adej={aj(128)} psej={pj(128)} pdej={pj(128)}
Ncfdrvn clk_f c_f3 vss vss nmos_slvt l=20n nfin=128 asej={aj(128)} adej={aj(128)} psej={pj(128)} pdej={pj(128)}
Ncfdummyp c_fdummy clk_f vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: clk_buf divider-input dummy on clk_f
Ncfdummyn c_fdummy clk_f vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Routes of both clocks and the divider clock input
* The far slice's clk_r comes through the repeater on the clk_f trunk, so the output is taken
* there. The clk_r route only loads the buffer, as the other clock's route does in the byte.
Xroute_r clk_f out vdd vss dq_replica_route
Xroute_f clk_r clk_f0 vdd vss dq_replica_route
Ndivp div_in clk_r vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: divider clock input
Ndivn div_in clk_r vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Wire load
Cw_g_set g_set vss {0.15f*wire*cscale}
Cw_g_set_stack g_set_stack vss {0.15f*wire*cscale}
Cw_g_out_b g_out_b vss {0.15f*wire*cscale}
Cw_g_pass_stack g_pass_stack vss {0.15f*wire*cscale}
Cw_gate_out gate_out vss {0.15f*wire*cscale}
Cw_d_inb d_inb vss {0.15f*wire*cscale}
Cw_d_tap0 d_tap0 vss {0.15f*wire*cscale}
Cw_d_mid1 d_mid1 vss {0.15f*wire*cscale}
Cw_d_tb0 d_tb0 vss {0.15f*wire*cscale}
Cw_d_dummy0 d_dummy0 vss {0.15f*wire*cscale}
Cw_d_e0_0 d_e0_0 vss {0.15f*wire*cscale}
Cw_d_e1_0 d_e1_0 vss {0.15f*wire*cscale}
Cw_d_e2_0 d_e2_0 vss {0.15f*wire*cscale}
Cw_d_e3_0 d_e3_0 vss {0.15f*wire*cscale}
Cw_even even vss {0.15f*wire*cscale}
Cw_p_mix p_mix vss {0.15f*wire*cscale}
Cw_pi_out pi_out vss {0.15f*wire*cscale}
Cw_p_outb p_outb vss {0.15f*wire*cscale}
Cw_c_r1 c_r1 vss {0.15f*wire*cscale}
Cw_c_r2 c_r2 vss {0.15f*wire*cscale}
Cw_c_f0 c_f0 vss {0.15f*wire*cscale}
Cw_c_f1 c_f1 vss {0.15f*wire*cscale}
Cw_c_r3 c_r3 vss {0.15f*wire*cscale}
Cw_c_f3 c_f3 vss {0.15f*wire*cscale}
Cw_clk_r clk_r vss {0.15f*wire*cscale}
Cw_clk_f clk_f vss {0.15f*wire*cscale}
Cw_c_fdummy c_fdummy vss {0.15f*wire*cscale}
Cw_div_in div_in vss {0.15f*wire*cscale}
.ends dq_replica
