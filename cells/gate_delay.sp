* Gate request delay

* Step unit, two 1-fin inverters each loaded by a 44-fin MOS gate pair
.subckt gate_delay_unit in out vdd vss
Np_a half in vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: weakest drive for a long step
Nn_a half in vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln_a vss half vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)} $ 44 fins: sets the step, from sizing/gate_delay.py
Nlp_a vdd half vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Np_b out half vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_b out half vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nln_b vss out vss vss nmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Nlp_b vdd out vdd vdd pmos_rvt l=20n nfin=44 asej={aj(44)} adej={aj(44)} psej={pj(44)} pdej={pj(44)}
Cw_half half vss {0.15f*wire*cscale}
.ends gate_delay_unit

* Bypass mux of one code bit, AOI22 of the tap and the bypass
.subckt gate_delay_select tap bypass code out_b vdd vss
Np_s code_b code vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: static code line
Nn_s code_b code vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npa1 upper tap vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: both paths see the same mux
Npb1 upper code vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npa2 out_b bypass upper vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npb2 out_b code_b upper vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna1 out_b tap left vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnb1 left code vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna2 out_b bypass right vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnb2 right code_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Cw_code_b code_b vss {0.15f*wire*cscale}
Cw_upper upper vss {0.15f*wire*cscale}
Cw_left left vss {0.15f*wire*cscale}
Cw_right right vss {0.15f*wire*cscale}
.ends gate_delay_select

.subckt gate_delay in code3 code2 code1 code0 out vdd vss

* Buffer the request
Np_in1 request_b in vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: sharp edge into the first tap
Nn_in1 request_b in vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Np_in2 stage0 request_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn_in2 stage0 request_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Bit 0, one unit
Xunit0_0 stage0 tap0 vdd vss gate_delay_unit
Xselect0 tap0 stage0 code0 mux0_b vdd vss gate_delay_select
Np_m0 stage1 mux0_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: next bit's unit and mux
Nn_m0 stage1 mux0_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Bit 1, two units
Xunit1_0 stage1 delay1_1 vdd vss gate_delay_unit
Xunit1_1 delay1_1 tap1 vdd vss gate_delay_unit
Xselect1 tap1 stage1 code1 mux1_b vdd vss gate_delay_select
Np_m1 stage2 mux1_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn_m1 stage2 mux1_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Bit 2, four units
Xunit2_0 stage2 delay2_1 vdd vss gate_delay_unit
Xunit2_1 delay2_1 delay2_2 vdd vss gate_delay_unit
Xunit2_2 delay2_2 delay2_3 vdd vss gate_delay_unit
Xunit2_3 delay2_3 tap2 vdd vss gate_delay_unit
Xselect2 tap2 stage2 code2 mux2_b vdd vss gate_delay_select
Np_m2 stage3 mux2_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn_m2 stage3 mux2_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Bit 3, eight units
Xunit3_0 stage3 delay3_1 vdd vss gate_delay_unit
Xunit3_1 delay3_1 delay3_2 vdd vss gate_delay_unit
Xunit3_2 delay3_2 delay3_3 vdd vss gate_delay_unit
Xunit3_3 delay3_3 delay3_4 vdd vss gate_delay_unit
Xunit3_4 delay3_4 delay3_5 vdd vss gate_delay_unit
Xunit3_5 delay3_5 delay3_6 vdd vss gate_delay_unit
Xunit3_6 delay3_6 delay3_7 vdd vss gate_delay_unit
Xunit3_7 delay3_7 tap3 vdd vss gate_delay_unit
Xselect3 tap3 stage3 code3 mux3_b vdd vss gate_delay_select
Np_m3 out mux3_b vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ 3 fins: drives dqs_gate and clk_div gate_en inputs
Nn_m3 out mux3_b vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}

* Wire load
Cw_request_b request_b vss {0.15f*wire*cscale}
Cw_stage0 stage0 vss {0.15f*wire*cscale}
Cw_tap0 tap0 vss {0.15f*wire*cscale}
Cw_mux0_b mux0_b vss {0.15f*wire*cscale}
Cw_stage1 stage1 vss {0.15f*wire*cscale}
Cw_delay1_1 delay1_1 vss {0.15f*wire*cscale}
Cw_tap1 tap1 vss {0.15f*wire*cscale}
Cw_mux1_b mux1_b vss {0.15f*wire*cscale}
Cw_stage2 stage2 vss {0.15f*wire*cscale}
Cw_delay2_1 delay2_1 vss {0.15f*wire*cscale}
Cw_delay2_2 delay2_2 vss {0.15f*wire*cscale}
Cw_delay2_3 delay2_3 vss {0.15f*wire*cscale}
Cw_tap2 tap2 vss {0.15f*wire*cscale}
Cw_mux2_b mux2_b vss {0.15f*wire*cscale}
Cw_stage3 stage3 vss {0.15f*wire*cscale}
Cw_delay3_1 delay3_1 vss {0.15f*wire*cscale}
Cw_delay3_2 delay3_2 vss {0.15f*wire*cscale}
Cw_delay3_3 delay3_3 vss {0.15f*wire*cscale}
Cw_delay3_4 delay3_4 vss {0.15f*wire*cscale}
Cw_delay3_5 delay3_5 vss {0.15f*wire*cscale}
Cw_delay3_6 delay3_6 vss {0.15f*wire*cscale}
Cw_delay3_7 delay3_7 vss {0.15f*wire*cscale}
Cw_tap3 tap3 vss {0.15f*wire*cscale}
Cw_mux3_b mux3_b vss {0.15f*wire*cscale}
Cw_out out vss {0.15f*wire*cscale}
.ends gate_delay
