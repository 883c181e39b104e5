* DQ replica of the strobe path
* Written by cellgen/dq_replica.py; edit the generator, not this file
.subckt dq_replica in out vdd vss

* Strobe gate, held open
* Devices and fins copied from dqs_gate
* opened is tied high, so the pass NAND and the output inverter follow in
Ngpa_set g_set in g_set_stack vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ngna_set g_set in vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ngpa_pass g_out_b in vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ngpb_pass g_out_b vdd vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ngna_pass g_out_b in g_pass_stack vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ngnb_pass g_pass_stack vdd vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ngp_out gate_out g_out_b vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ngn_out gate_out g_out_b vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ngpb_set g_set_stack vss vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Strobe delay, tap 0 through the even mux
* Devices and fins copied from dqs_delay
* The mux select lines sit at tap 0. Disabled branches keep their junctions on the
* path, and their inputs are parked at the rail that turns the outer device on, so
* no stack node floats.
Ndbuf1p d_inb gate_out vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ndbuf1n d_inb gate_out vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ndbuf2p d_tap0 d_inb vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ndbuf2n d_tap0 d_inb vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ndtap1ap d_mid1 d_tap0 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ndtap1an d_mid1 d_tap0 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ndtb0p d_tb0 d_tap0 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ndtb0n d_tb0 d_tap0 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nddum0p d_dummy0 d_tb0 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nddum0n d_dummy0 d_tb0 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde0s0apa d_e0s0a_up d_tb0 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde0s0ape d_e0_0 vss d_e0s0a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde0s0ane d_e0_0 vdd d_e0s0a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde0s0ana d_e0s0a_dn d_tb0 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde0s0bpe d_e0_0 vdd d_e0s0b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde0s0bne d_e0_0 vss d_e0s0b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde1s0apa d_e1s0a_up d_e0_0 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde1s0ape d_e1_0 vss d_e1s0a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde1s0ane d_e1_0 vdd d_e1s0a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde1s0ana d_e1s0a_dn d_e0_0 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde1s0bpe d_e1_0 vdd d_e1s0b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde1s0bne d_e1_0 vss d_e1s0b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde2s0apa d_e2s0a_up d_e1_0 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde2s0ape d_e2_0 vss d_e2s0a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde2s0ane d_e2_0 vdd d_e2s0a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde2s0ana d_e2s0a_dn d_e1_0 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde2s0bpe d_e2_0 vdd d_e2s0b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde2s0bne d_e2_0 vss d_e2s0b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde3s0apa d_e3s0a_up d_e2_0 vdd vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Nde3s0ape d_e3_0 vss d_e3s0a_up vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Nde3s0ane d_e3_0 vdd d_e3s0a_dn vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Nde3s0ana d_e3s0a_dn d_e2_0 vss vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Nde3s0bpe d_e3_0 vdd d_e3s0b_up vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Nde3s0bne d_e3_0 vss d_e3s0b_dn vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Ndevendrvp even d_e3_0 vdd vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Ndevendrvn even d_e3_0 vss vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Nde0s0bpa d_e0s0b_up vss vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde0s0bna d_e0s0b_dn vdd vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde1s0bpa d_e1s0b_up vss vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde1s0bna d_e1s0b_dn vdd vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde2s0bpa d_e2s0b_up vss vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde2s0bna d_e2s0b_dn vdd vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nde3s0bpa d_e3s0b_up vss vdd vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Nde3s0bna d_e3s0b_dn vdd vss vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}

* Interpolator, all units on even
* Devices and fins copied from pi
* p = 0 and parity 0: every unit on even, the odd units disabled and parked
Npu0ope p_mix vdd p_u0o_up vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npu0one p_mix vss p_u0o_dn vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npu0epa p_u0e_up even vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npu0epe p_mix vss p_u0e_up vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npu0ene p_mix vdd p_u0e_dn vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npu0ena p_u0e_dn even vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npu1ope p_mix vdd p_u1o_up vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npu1one p_mix vss p_u1o_dn vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npu1epa p_u1e_up even vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npu1epe p_mix vss p_u1e_up vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npu1ene p_mix vdd p_u1e_dn vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npu1ena p_u1e_dn even vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npu2ope p_mix vdd p_u2o_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Npu2one p_mix vss p_u2o_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Npu2epa p_u2e_up even vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Npu2epe p_mix vss p_u2e_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Npu2ene p_mix vdd p_u2e_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Npu2ena p_u2e_dn even vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Npu3ope p_mix vdd p_u3o_up vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Npu3one p_mix vss p_u3o_dn vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Npu3epa p_u3e_up even vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Npu3epe p_mix vss p_u3e_up vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Npu3ene p_mix vdd p_u3e_dn vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Npu3ena p_u3e_dn even vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Npoutap pi_out p_mix vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Npoutan pi_out p_mix vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Npoutbp p_outb pi_out vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npoutbn p_outb pi_out vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npu0opa p_u0o_up vss vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npu0ona p_u0o_dn vdd vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npu1opa p_u1o_up vss vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npu1ona p_u1o_dn vdd vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npu2opa p_u2o_up vss vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Npu2ona p_u2o_dn vdd vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Npu3opa p_u3o_up vss vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Npu3ona p_u3o_dn vdd vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}

* Clock buffer
* Devices and fins copied from clk_buf
* Both sides are kept, because the cross-coupled pairs set the clk_r edge
Ncr1p c_r1 pi_out vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncr1n c_r1 pi_out vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncr2p c_r2 c_r1 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncr2n c_r2 c_r1 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncpassn pi_out vdd c_f0 vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncpassp pi_out vss c_f0 vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncf1p c_f1 c_f0 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncf1n c_f1 c_f0 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncx1rfp c_f1 c_r2 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncx1rfn c_f1 c_r2 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncx1frp c_r2 c_f1 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncx1frn c_r2 c_f1 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncr3p c_r3 c_r2 vdd vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Ncr3n c_r3 c_r2 vss vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Ncf3p c_f3 c_f1 vdd vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Ncf3n c_f3 c_f1 vss vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Ncx2rfp c_f3 c_r3 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncx2rfn c_f3 c_r3 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncx2frp c_r3 c_f3 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncx2frn c_r3 c_f3 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncrdrvp out c_r3 vdd vdd pmos_slvt l=20n nfin=20 asej={aj(20)} adej={aj(20)} psej={pj(20)} pdej={pj(20)}
Ncrdrvn out c_r3 vss vss nmos_slvt l=20n nfin=20 asej={aj(20)} adej={aj(20)} psej={pj(20)} pdej={pj(20)}
Ncfdrvp clk_f c_f3 vdd vdd pmos_slvt l=20n nfin=20 asej={aj(20)} adej={aj(20)} psej={pj(20)} pdej={pj(20)}
Ncfdrvn clk_f c_f3 vss vss nmos_slvt l=20n nfin=20 asej={aj(20)} adej={aj(20)} psej={pj(20)} pdej={pj(20)}
Ncfdummyp c_fdummy clk_f vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncfdummyn c_fdummy clk_f vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Sampler clock loads, eight a side, each the 4+4 fin clock input of a sampler
Nclk_r0p clk_r_load0 out vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r0n clk_r_load0 out vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r1p clk_r_load1 out vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r1n clk_r_load1 out vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r2p clk_r_load2 out vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r2n clk_r_load2 out vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r3p clk_r_load3 out vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r3n clk_r_load3 out vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r4p clk_r_load4 out vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r4n clk_r_load4 out vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r5p clk_r_load5 out vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r5n clk_r_load5 out vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r6p clk_r_load6 out vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r6n clk_r_load6 out vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r7p clk_r_load7 out vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_r7n clk_r_load7 out vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f0p clk_f_load0 clk_f vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f0n clk_f_load0 clk_f vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f1p clk_f_load1 clk_f vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f1n clk_f_load1 clk_f vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f2p clk_f_load2 clk_f vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f2n clk_f_load2 clk_f vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f3p clk_f_load3 clk_f vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f3n clk_f_load3 clk_f vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f4p clk_f_load4 clk_f vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f4n clk_f_load4 clk_f vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f5p clk_f_load5 clk_f vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f5n clk_f_load5 clk_f vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f6p clk_f_load6 clk_f vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f6n clk_f_load6 clk_f vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f7p clk_f_load7 clk_f vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nclk_f7n clk_f_load7 clk_f vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* Divider clock input
Ndivp div_in out vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndivn div_in out vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Wire load
Cw_c_f0 c_f0 vss {0.15f*wire*cscale}
Cw_c_f1 c_f1 vss {0.15f*wire*cscale}
Cw_c_f3 c_f3 vss {0.15f*wire*cscale}
Cw_c_fdummy c_fdummy vss {0.15f*wire*cscale}
Cw_c_r1 c_r1 vss {0.15f*wire*cscale}
Cw_c_r2 c_r2 vss {0.15f*wire*cscale}
Cw_c_r3 c_r3 vss {0.15f*wire*cscale}
Cw_clk_f clk_f vss {0.15f*wire*cscale}
Cw_clk_f_load0 clk_f_load0 vss {0.15f*wire*cscale}
Cw_clk_f_load1 clk_f_load1 vss {0.15f*wire*cscale}
Cw_clk_f_load2 clk_f_load2 vss {0.15f*wire*cscale}
Cw_clk_f_load3 clk_f_load3 vss {0.15f*wire*cscale}
Cw_clk_f_load4 clk_f_load4 vss {0.15f*wire*cscale}
Cw_clk_f_load5 clk_f_load5 vss {0.15f*wire*cscale}
Cw_clk_f_load6 clk_f_load6 vss {0.15f*wire*cscale}
Cw_clk_f_load7 clk_f_load7 vss {0.15f*wire*cscale}
Cw_clk_r_load0 clk_r_load0 vss {0.15f*wire*cscale}
Cw_clk_r_load1 clk_r_load1 vss {0.15f*wire*cscale}
Cw_clk_r_load2 clk_r_load2 vss {0.15f*wire*cscale}
Cw_clk_r_load3 clk_r_load3 vss {0.15f*wire*cscale}
Cw_clk_r_load4 clk_r_load4 vss {0.15f*wire*cscale}
Cw_clk_r_load5 clk_r_load5 vss {0.15f*wire*cscale}
Cw_clk_r_load6 clk_r_load6 vss {0.15f*wire*cscale}
Cw_clk_r_load7 clk_r_load7 vss {0.15f*wire*cscale}
Cw_d_dummy0 d_dummy0 vss {0.15f*wire*cscale}
Cw_d_e0_0 d_e0_0 vss {0.15f*wire*cscale}
Cw_d_e0s0a_dn d_e0s0a_dn vss {0.15f*wire*cscale}
Cw_d_e0s0a_up d_e0s0a_up vss {0.15f*wire*cscale}
Cw_d_e0s0b_dn d_e0s0b_dn vss {0.15f*wire*cscale}
Cw_d_e0s0b_up d_e0s0b_up vss {0.15f*wire*cscale}
Cw_d_e1_0 d_e1_0 vss {0.15f*wire*cscale}
Cw_d_e1s0a_dn d_e1s0a_dn vss {0.15f*wire*cscale}
Cw_d_e1s0a_up d_e1s0a_up vss {0.15f*wire*cscale}
Cw_d_e1s0b_dn d_e1s0b_dn vss {0.15f*wire*cscale}
Cw_d_e1s0b_up d_e1s0b_up vss {0.15f*wire*cscale}
Cw_d_e2_0 d_e2_0 vss {0.15f*wire*cscale}
Cw_d_e2s0a_dn d_e2s0a_dn vss {0.15f*wire*cscale}
Cw_d_e2s0a_up d_e2s0a_up vss {0.15f*wire*cscale}
Cw_d_e2s0b_dn d_e2s0b_dn vss {0.15f*wire*cscale}
Cw_d_e2s0b_up d_e2s0b_up vss {0.15f*wire*cscale}
Cw_d_e3_0 d_e3_0 vss {0.15f*wire*cscale}
Cw_d_e3s0a_dn d_e3s0a_dn vss {0.15f*wire*cscale}
Cw_d_e3s0a_up d_e3s0a_up vss {0.15f*wire*cscale}
Cw_d_e3s0b_dn d_e3s0b_dn vss {0.15f*wire*cscale}
Cw_d_e3s0b_up d_e3s0b_up vss {0.15f*wire*cscale}
Cw_d_inb d_inb vss {0.15f*wire*cscale}
Cw_d_mid1 d_mid1 vss {0.15f*wire*cscale}
Cw_d_tap0 d_tap0 vss {0.15f*wire*cscale}
Cw_d_tb0 d_tb0 vss {0.15f*wire*cscale}
Cw_div_in div_in vss {0.15f*wire*cscale}
Cw_even even vss {0.15f*wire*cscale}
Cw_g_out_b g_out_b vss {0.15f*wire*cscale}
Cw_g_pass_stack g_pass_stack vss {0.15f*wire*cscale}
Cw_g_set g_set vss {0.15f*wire*cscale}
Cw_g_set_stack g_set_stack vss {0.15f*wire*cscale}
Cw_gate_out gate_out vss {0.15f*wire*cscale}
Cw_out out vss {0.15f*wire*cscale}
Cw_p_mix p_mix vss {0.15f*wire*cscale}
Cw_p_outb p_outb vss {0.15f*wire*cscale}
Cw_p_u0e_dn p_u0e_dn vss {0.15f*wire*cscale}
Cw_p_u0e_up p_u0e_up vss {0.15f*wire*cscale}
Cw_p_u0o_dn p_u0o_dn vss {0.15f*wire*cscale}
Cw_p_u0o_up p_u0o_up vss {0.15f*wire*cscale}
Cw_p_u1e_dn p_u1e_dn vss {0.15f*wire*cscale}
Cw_p_u1e_up p_u1e_up vss {0.15f*wire*cscale}
Cw_p_u1o_dn p_u1o_dn vss {0.15f*wire*cscale}
Cw_p_u1o_up p_u1o_up vss {0.15f*wire*cscale}
Cw_p_u2e_dn p_u2e_dn vss {0.15f*wire*cscale}
Cw_p_u2e_up p_u2e_up vss {0.15f*wire*cscale}
Cw_p_u2o_dn p_u2o_dn vss {0.15f*wire*cscale}
Cw_p_u2o_up p_u2o_up vss {0.15f*wire*cscale}
Cw_p_u3e_dn p_u3e_dn vss {0.15f*wire*cscale}
Cw_p_u3e_up p_u3e_up vss {0.15f*wire*cscale}
Cw_p_u3o_dn p_u3o_dn vss {0.15f*wire*cscale}
Cw_p_u3o_up p_u3o_up vss {0.15f*wire*cscale}
Cw_pi_out pi_out vss {0.15f*wire*cscale}
* Clock route to the eight samplers of each edge
Cw_out_fanout out vss {8*0.15f*wire*cscale}
Cw_clk_f_fanout clk_f vss {8*0.15f*wire*cscale}
.ends dq_replica
