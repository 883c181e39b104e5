* Gate request delay
* Written by cellgen/gate.py; edit the generator, not this file
.subckt gate_delay in code3 code2 code1 code0 out vdd vss

* Buffer the request
Np_in1 request_b in vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: sharp edge into the first tap
Nn_in1 request_b in vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Np_in2 stage0 request_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn_in2 stage0 request_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Bit 0: 1 unit of two loaded inverters
Np_u0_0_0 delay0_0_half stage0 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: weakest drive for a long step
Nn_u0_0_0 delay0_0_half stage0 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln0_0_0 vss delay0_0_half vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)} $ 44 fins: sets the step, from sizing/gate_delay.py
Nlp0_0_0 vdd delay0_0_half vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u0_0_1 tap0 delay0_0_half vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u0_0_1 tap0 delay0_0_half vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln0_0_1 vss tap0 vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp0_0_1 vdd tap0 vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
* Select bit 0
Np_s0 code0_b code0 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: static code line
Nn_s0 code0_b code0 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npa1_mux0 mux0_upper tap0 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: both paths see the same mux
Npb1_mux0 mux0_upper code0 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npa2_mux0 mux0_b stage0 mux0_upper vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npb2_mux0 mux0_b code0_b mux0_upper vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna1_mux0 mux0_b tap0 mux0_left vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnb1_mux0 mux0_left code0 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna2_mux0 mux0_b stage0 mux0_right vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnb2_mux0 mux0_right code0_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Np_m0 stage1 mux0_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn_m0 stage1 mux0_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Bit 1: 2 units of two loaded inverters
Np_u1_0_0 delay1_0_half stage1 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u1_0_0 delay1_0_half stage1 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln1_0_0 vss delay1_0_half vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp1_0_0 vdd delay1_0_half vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u1_0_1 delay1_1 delay1_0_half vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u1_0_1 delay1_1 delay1_0_half vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln1_0_1 vss delay1_1 vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp1_0_1 vdd delay1_1 vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u1_1_0 delay1_1_half delay1_1 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u1_1_0 delay1_1_half delay1_1 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln1_1_0 vss delay1_1_half vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp1_1_0 vdd delay1_1_half vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u1_1_1 tap1 delay1_1_half vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u1_1_1 tap1 delay1_1_half vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln1_1_1 vss tap1 vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp1_1_1 vdd tap1 vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
* Select bit 1
Np_s1 code1_b code1 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_s1 code1_b code1 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npa1_mux1 mux1_upper tap1 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npb1_mux1 mux1_upper code1 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npa2_mux1 mux1_b stage1 mux1_upper vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npb2_mux1 mux1_b code1_b mux1_upper vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna1_mux1 mux1_b tap1 mux1_left vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnb1_mux1 mux1_left code1 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna2_mux1 mux1_b stage1 mux1_right vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnb2_mux1 mux1_right code1_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Np_m1 stage2 mux1_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn_m1 stage2 mux1_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Bit 2: 4 units of two loaded inverters
Np_u2_0_0 delay2_0_half stage2 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u2_0_0 delay2_0_half stage2 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln2_0_0 vss delay2_0_half vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp2_0_0 vdd delay2_0_half vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u2_0_1 delay2_1 delay2_0_half vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u2_0_1 delay2_1 delay2_0_half vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln2_0_1 vss delay2_1 vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp2_0_1 vdd delay2_1 vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u2_1_0 delay2_1_half delay2_1 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u2_1_0 delay2_1_half delay2_1 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln2_1_0 vss delay2_1_half vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp2_1_0 vdd delay2_1_half vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u2_1_1 delay2_2 delay2_1_half vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u2_1_1 delay2_2 delay2_1_half vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln2_1_1 vss delay2_2 vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp2_1_1 vdd delay2_2 vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u2_2_0 delay2_2_half delay2_2 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u2_2_0 delay2_2_half delay2_2 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln2_2_0 vss delay2_2_half vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp2_2_0 vdd delay2_2_half vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u2_2_1 delay2_3 delay2_2_half vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u2_2_1 delay2_3 delay2_2_half vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln2_2_1 vss delay2_3 vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp2_2_1 vdd delay2_3 vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u2_3_0 delay2_3_half delay2_3 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u2_3_0 delay2_3_half delay2_3 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln2_3_0 vss delay2_3_half vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp2_3_0 vdd delay2_3_half vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u2_3_1 tap2 delay2_3_half vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u2_3_1 tap2 delay2_3_half vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln2_3_1 vss tap2 vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp2_3_1 vdd tap2 vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
* Select bit 2
Np_s2 code2_b code2 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_s2 code2_b code2 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npa1_mux2 mux2_upper tap2 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npb1_mux2 mux2_upper code2 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npa2_mux2 mux2_b stage2 mux2_upper vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npb2_mux2 mux2_b code2_b mux2_upper vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna1_mux2 mux2_b tap2 mux2_left vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnb1_mux2 mux2_left code2 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna2_mux2 mux2_b stage2 mux2_right vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnb2_mux2 mux2_right code2_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Np_m2 stage3 mux2_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn_m2 stage3 mux2_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Bit 3: 8 units of two loaded inverters
Np_u3_0_0 delay3_0_half stage3 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u3_0_0 delay3_0_half stage3 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln3_0_0 vss delay3_0_half vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp3_0_0 vdd delay3_0_half vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u3_0_1 delay3_1 delay3_0_half vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u3_0_1 delay3_1 delay3_0_half vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln3_0_1 vss delay3_1 vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp3_0_1 vdd delay3_1 vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u3_1_0 delay3_1_half delay3_1 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u3_1_0 delay3_1_half delay3_1 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln3_1_0 vss delay3_1_half vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp3_1_0 vdd delay3_1_half vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u3_1_1 delay3_2 delay3_1_half vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u3_1_1 delay3_2 delay3_1_half vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln3_1_1 vss delay3_2 vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp3_1_1 vdd delay3_2 vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u3_2_0 delay3_2_half delay3_2 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u3_2_0 delay3_2_half delay3_2 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln3_2_0 vss delay3_2_half vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp3_2_0 vdd delay3_2_half vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u3_2_1 delay3_3 delay3_2_half vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u3_2_1 delay3_3 delay3_2_half vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln3_2_1 vss delay3_3 vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp3_2_1 vdd delay3_3 vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u3_3_0 delay3_3_half delay3_3 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u3_3_0 delay3_3_half delay3_3 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln3_3_0 vss delay3_3_half vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp3_3_0 vdd delay3_3_half vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u3_3_1 delay3_4 delay3_3_half vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u3_3_1 delay3_4 delay3_3_half vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln3_3_1 vss delay3_4 vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp3_3_1 vdd delay3_4 vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u3_4_0 delay3_4_half delay3_4 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u3_4_0 delay3_4_half delay3_4 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln3_4_0 vss delay3_4_half vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp3_4_0 vdd delay3_4_half vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u3_4_1 delay3_5 delay3_4_half vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u3_4_1 delay3_5 delay3_4_half vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln3_4_1 vss delay3_5 vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp3_4_1 vdd delay3_5 vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u3_5_0 delay3_5_half delay3_5 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u3_5_0 delay3_5_half delay3_5 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln3_5_0 vss delay3_5_half vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp3_5_0 vdd delay3_5_half vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u3_5_1 delay3_6 delay3_5_half vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u3_5_1 delay3_6 delay3_5_half vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln3_5_1 vss delay3_6 vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp3_5_1 vdd delay3_6 vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u3_6_0 delay3_6_half delay3_6 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u3_6_0 delay3_6_half delay3_6 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln3_6_0 vss delay3_6_half vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp3_6_0 vdd delay3_6_half vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u3_6_1 delay3_7 delay3_6_half vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u3_6_1 delay3_7 delay3_6_half vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln3_6_1 vss delay3_7 vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp3_6_1 vdd delay3_7 vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u3_7_0 delay3_7_half delay3_7 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u3_7_0 delay3_7_half delay3_7 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln3_7_0 vss delay3_7_half vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp3_7_0 vdd delay3_7_half vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_u3_7_1 tap3 delay3_7_half vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_u3_7_1 tap3 delay3_7_half vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln3_7_1 vss tap3 vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp3_7_1 vdd tap3 vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
* Select bit 3
Np_s3 code3_b code3 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_s3 code3_b code3 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npa1_mux3 mux3_upper tap3 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npb1_mux3 mux3_upper code3 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npa2_mux3 mux3_b stage3 mux3_upper vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npb2_mux3 mux3_b code3_b mux3_upper vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna1_mux3 mux3_b tap3 mux3_left vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnb1_mux3 mux3_left code3 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna2_mux3 mux3_b stage3 mux3_right vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnb2_mux3 mux3_right code3_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Np_m3 out mux3_b vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ 3 fins: drives the gate arming input
Nn_m3 out mux3_b vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}

* Wire load
Cw_request_b request_b vss {0.15f*wire*cscale}
Cw_stage0 stage0 vss {0.15f*wire*cscale}
Cw_delay0_0_half delay0_0_half vss {0.15f*wire*cscale}
Cw_tap0 tap0 vss {0.15f*wire*cscale}
Cw_code0_b code0_b vss {0.15f*wire*cscale}
Cw_mux0_b mux0_b vss {0.15f*wire*cscale}
Cw_stage1 stage1 vss {0.15f*wire*cscale}
Cw_mux0_upper mux0_upper vss {0.15f*wire*cscale}
Cw_mux0_left mux0_left vss {0.15f*wire*cscale}
Cw_mux0_right mux0_right vss {0.15f*wire*cscale}
Cw_delay1_0_half delay1_0_half vss {0.15f*wire*cscale}
Cw_delay1_1 delay1_1 vss {0.15f*wire*cscale}
Cw_delay1_1_half delay1_1_half vss {0.15f*wire*cscale}
Cw_tap1 tap1 vss {0.15f*wire*cscale}
Cw_code1_b code1_b vss {0.15f*wire*cscale}
Cw_mux1_b mux1_b vss {0.15f*wire*cscale}
Cw_stage2 stage2 vss {0.15f*wire*cscale}
Cw_mux1_upper mux1_upper vss {0.15f*wire*cscale}
Cw_mux1_left mux1_left vss {0.15f*wire*cscale}
Cw_mux1_right mux1_right vss {0.15f*wire*cscale}
Cw_delay2_0_half delay2_0_half vss {0.15f*wire*cscale}
Cw_delay2_1 delay2_1 vss {0.15f*wire*cscale}
Cw_delay2_1_half delay2_1_half vss {0.15f*wire*cscale}
Cw_delay2_2 delay2_2 vss {0.15f*wire*cscale}
Cw_delay2_2_half delay2_2_half vss {0.15f*wire*cscale}
Cw_delay2_3 delay2_3 vss {0.15f*wire*cscale}
Cw_delay2_3_half delay2_3_half vss {0.15f*wire*cscale}
Cw_tap2 tap2 vss {0.15f*wire*cscale}
Cw_code2_b code2_b vss {0.15f*wire*cscale}
Cw_mux2_b mux2_b vss {0.15f*wire*cscale}
Cw_stage3 stage3 vss {0.15f*wire*cscale}
Cw_mux2_upper mux2_upper vss {0.15f*wire*cscale}
Cw_mux2_left mux2_left vss {0.15f*wire*cscale}
Cw_mux2_right mux2_right vss {0.15f*wire*cscale}
Cw_delay3_0_half delay3_0_half vss {0.15f*wire*cscale}
Cw_delay3_1 delay3_1 vss {0.15f*wire*cscale}
Cw_delay3_1_half delay3_1_half vss {0.15f*wire*cscale}
Cw_delay3_2 delay3_2 vss {0.15f*wire*cscale}
Cw_delay3_2_half delay3_2_half vss {0.15f*wire*cscale}
Cw_delay3_3 delay3_3 vss {0.15f*wire*cscale}
Cw_delay3_3_half delay3_3_half vss {0.15f*wire*cscale}
Cw_delay3_4 delay3_4 vss {0.15f*wire*cscale}
Cw_delay3_4_half delay3_4_half vss {0.15f*wire*cscale}
Cw_delay3_5 delay3_5 vss {0.15f*wire*cscale}
Cw_delay3_5_half delay3_5_half vss {0.15f*wire*cscale}
Cw_delay3_6 delay3_6 vss {0.15f*wire*cscale}
Cw_delay3_6_half delay3_6_half vss {0.15f*wire*cscale}
Cw_delay3_7 delay3_7 vss {0.15f*wire*cscale}
Cw_delay3_7_half delay3_7_half vss {0.15f*wire*cscale}
Cw_tap3 tap3 vss {0.15f*wire*cscale}
Cw_code3_b code3_b vss {0.15f*wire*cscale}
Cw_mux3_b mux3_b vss {0.15f*wire*cscale}
Cw_out out vss {0.15f*wire*cscale}
Cw_mux3_upper mux3_upper vss {0.15f*wire*cscale}
Cw_mux3_left mux3_left vss {0.15f*wire*cscale}
Cw_mux3_right mux3_right vss {0.15f*wire*cscale}
.ends gate_delay
