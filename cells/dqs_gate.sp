* Strobe gate
* Written by cellgen/gate.py; edit the generator, not this file
.subckt dqs_gate in gate_en close rst out open vdd vss

* Clear on close or rst
Npa_clear clear_b close clear_stack vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: latch gates
Npb_clear clear_stack rst vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna_clear clear_b close vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnb_clear clear_b rst vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Np_clear clear clear_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn_clear clear clear_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Arm on the rising edge of gate_en
Np_en1 enable1 gate_en vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: three delays set the arm pulse
Nn_en1 enable1 gate_en vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np_en2 enable2 enable1 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_en2 enable2 enable1 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np_en3 enable3 enable2 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_en3 enable3 enable2 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npa_arm arm_b gate_en vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npb_arm arm_b enable3 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna_arm arm_b gate_en arm_stack vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnb_arm arm_stack enable3 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Np_arm arm arm_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn_arm arm arm_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Arm latch, clear wins
Npa_armed armed clear armed_stack vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npb_armed armed_stack armed_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna_armed armed clear vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnb_armed armed armed_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npa_armed_b armed_b arm armed_b_stack vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npb_armed_b armed_b_stack armed vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna_armed_b armed_b arm vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnb_armed_b armed_b armed vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Open latch, set only while in is low
Npa_set set in set_stack vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npb_set set_stack armed_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna_set set in vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnb_set set armed_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npa_opened opened clear opened_stack vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npb_opened opened_stack opened_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna_opened opened clear vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnb_opened opened opened_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npa_opened_b opened_b set opened_b_stack vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npb_opened_b opened_b_stack opened vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna_opened_b opened_b set vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnb_opened_b opened_b opened vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Pass the strobe while open
Npa_pass out_b in vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ 3 fins: short in to out delay
Npb_pass out_b opened vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nna_pass out_b in pass_stack vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnb_pass pass_stack opened vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Np_out out out_b vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ 4 fins: drives the strobe delay line
Nn_out out out_b vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* Open pulse
* The pulse ends when the RC node reaches the high trip point of a PMOS-heavy
* detector and starts two slow inverters after the latch. The trip point falls
* and the start delay grows at ss, so the width holds within 40 to 60 ps.
Np_op open_drive opened_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn_op open_drive opened_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Rtime open_drive ramp {46000*rscale} $ 46k: about 50 ps wide at tt
Ncap_p vdd ramp vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ 4 fins: MOS gate cap, does not follow cscale
Ncap_n vss ramp vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ndet_p late_b ramp vdd vdd pmos_rvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ 8 fins against 1: trip near vdd minus the PMOS threshold
Ndet_n late_b ramp vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np_st0 start1 open_drive vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin with a 2-fin gate load: start delay
Nn_st0 start1 open_drive vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nstl_p0 vdd start1 vdd vdd pmos_rvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nstl_n0 vss start1 vss vss nmos_rvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Np_st1 start2 start1 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn_st1 start2 start1 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nstl_p1 vdd start2 vdd vdd pmos_rvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nstl_n1 vss start2 vss vss nmos_rvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npa_pulse open_b start2 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npb_pulse open_b late_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna_pulse open_b start2 pulse_stack vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnb_pulse pulse_stack late_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Np_open open open_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: drives the divider reset
Nn_open open open_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Wire load
Cw_clear_stack clear_stack vss {0.15f*wire*cscale}
Cw_clear_b clear_b vss {0.15f*wire*cscale}
Cw_clear clear vss {0.15f*wire*cscale}
Cw_arm_stack arm_stack vss {0.15f*wire*cscale}
Cw_enable1 enable1 vss {0.15f*wire*cscale}
Cw_enable2 enable2 vss {0.15f*wire*cscale}
Cw_enable3 enable3 vss {0.15f*wire*cscale}
Cw_arm_b arm_b vss {0.15f*wire*cscale}
Cw_arm arm vss {0.15f*wire*cscale}
Cw_armed_stack armed_stack vss {0.15f*wire*cscale}
Cw_armed_b_stack armed_b_stack vss {0.15f*wire*cscale}
Cw_armed armed vss {0.15f*wire*cscale}
Cw_armed_b armed_b vss {0.15f*wire*cscale}
Cw_set_stack set_stack vss {0.15f*wire*cscale}
Cw_opened_stack opened_stack vss {0.15f*wire*cscale}
Cw_opened_b_stack opened_b_stack vss {0.15f*wire*cscale}
Cw_set set vss {0.15f*wire*cscale}
Cw_opened opened vss {0.15f*wire*cscale}
Cw_opened_b opened_b vss {0.15f*wire*cscale}
Cw_pass_stack pass_stack vss {0.15f*wire*cscale}
Cw_out_b out_b vss {0.15f*wire*cscale}
Cw_out out vss {0.15f*wire*cscale}
Cw_pulse_stack pulse_stack vss {0.15f*wire*cscale}
Cw_open_drive open_drive vss {0.15f*wire*cscale}
Cw_ramp ramp vss {0.15f*wire*cscale}
Cw_late_b late_b vss {0.15f*wire*cscale}
Cw_start1 start1 vss {0.15f*wire*cscale}
Cw_start2 start2 vss {0.15f*wire*cscale}
Cw_open_b open_b vss {0.15f*wire*cscale}
Cw_open open vss {0.15f*wire*cscale}
.ends dqs_gate
