* Strobe gate

* Two-input NOR, input a next to the output
.subckt dqs_gate_nor a b out vdd vss
Npa out a stack vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: latch gates
Npb stack b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna out a vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnb out b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Cw_stack stack vss {0.15f*wire*cscale}
.ends dqs_gate_nor

* Set-reset latch of two NORs, reset wins
.subckt dqs_gate_latch set reset q q_b vdd vss
Xq reset q_b q vdd vss dqs_gate_nor
Xq_b set q q_b vdd vss dqs_gate_nor
.ends dqs_gate_latch

* Slow inverter of the arm and clear pulse delay
.subckt dqs_gate_delay in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: three of these set the arm and clear pulses
Nn out in vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
.ends dqs_gate_delay

* Start delay stage of the open pulse
.subckt dqs_gate_start in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin with a 2-fin gate load: start delay
Nn out in vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nload_p vdd out vdd vdd pmos_rvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nload_n vss out vss vss nmos_rvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
.ends dqs_gate_start

.subckt dqs_gate in gate_en close rst out open vdd vss

* Delay gate_en for the arm and clear pulses
Xenable1 gate_en enable1 vdd vss dqs_gate_delay
Xenable2 enable1 enable2 vdd vss dqs_gate_delay
Xenable3 enable2 enable3 vdd vss dqs_gate_delay

* Clear on close, on the falling gate_en or on rst
* The falling gate_en gives a pulse as wide as the arm pulse, so a gate that close never shut
* is cleared about 4 ns after it opened and can arm again on the next rising gate_en.
Xfall gate_en enable3 fall vdd vss dqs_gate_nor
Npa_clear clear_b close clear_stack1 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: as the latch gates
Npb_clear clear_stack1 fall clear_stack2 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npc_clear clear_stack2 rst vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna_clear clear_b close vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnb_clear clear_b fall vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnc_clear clear_b rst vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Np_clear clear clear_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: four latch gates
Nn_clear clear clear_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Arm on the rising edge of gate_en
Npa_arm arm_b gate_en vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: one latch gate
Npb_arm arm_b enable3 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna_arm arm_b gate_en arm_stack vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnb_arm arm_stack enable3 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Np_arm arm arm_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn_arm arm arm_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Hold the arm state, clear wins
Xarmed arm clear armed armed_b vdd vss dqs_gate_latch

* Open only while in is low
Xset in armed_b set vdd vss dqs_gate_nor
Xopened set clear opened opened_b vdd vss dqs_gate_latch

* Pass the strobe while open
Npa_pass out_b in vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ 3 fins: short in to out delay
Npb_pass out_b opened vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nna_pass out_b in pass_stack vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnb_pass pass_stack opened vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Np_out out out_b vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ 4 fins: drives the strobe delay line
Nn_out out out_b vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* Open pulse
* The pulse ends when the RC node reaches the high trip point of a PMOS-heavy detector, and
* starts two slow inverters after the latch. The trip point falls and the start delay grows at
* ss, so the width holds within 40 to 60 ps.
Np_op open_drive opened_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: drives the RC and the start delay
Nn_op open_drive opened_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Rtime open_drive ramp {46000*rscale} $ 46k: about 50 ps wide at tt
Ncap_p vdd ramp vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ 4 fins: MOS gate cap, does not follow cscale
Ncap_n vss ramp vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ndet_p late_b ramp vdd vdd pmos_rvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ 8 fins against 1: trip near vdd minus the PMOS threshold
Ndet_n late_b ramp vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Xstart1 open_drive start1 vdd vss dqs_gate_start
Xstart2 start1 start2 vdd vss dqs_gate_start
Npa_pulse open_b start2 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npb_pulse open_b late_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna_pulse open_b start2 pulse_stack vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnb_pulse pulse_stack late_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Np_open open open_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: drives the divider reset
Nn_open open open_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Wire load
Cw_fall fall vss {0.15f*wire*cscale}
Cw_clear_stack1 clear_stack1 vss {0.15f*wire*cscale}
Cw_clear_stack2 clear_stack2 vss {0.15f*wire*cscale}
Cw_clear_b clear_b vss {0.15f*wire*cscale}
Cw_clear clear vss {0.15f*wire*cscale}
Cw_enable1 enable1 vss {0.15f*wire*cscale}
Cw_enable2 enable2 vss {0.15f*wire*cscale}
Cw_enable3 enable3 vss {0.15f*wire*cscale}
Cw_arm_b arm_b vss {0.15f*wire*cscale}
Cw_arm_stack arm_stack vss {0.15f*wire*cscale}
Cw_arm arm vss {0.15f*wire*cscale}
Cw_armed armed vss {0.15f*wire*cscale}
Cw_armed_b armed_b vss {0.15f*wire*cscale}
Cw_set set vss {0.15f*wire*cscale}
Cw_opened opened vss {0.15f*wire*cscale}
Cw_opened_b opened_b vss {0.15f*wire*cscale}
Cw_out_b out_b vss {0.15f*wire*cscale}
Cw_pass_stack pass_stack vss {0.15f*wire*cscale}
Cw_out out vss {0.15f*wire*cscale}
Cw_open_drive open_drive vss {0.15f*wire*cscale}
Cw_ramp ramp vss {0.15f*wire*cscale}
Cw_late_b late_b vss {0.15f*wire*cscale}
Cw_start1 start1 vss {0.15f*wire*cscale}
Cw_start2 start2 vss {0.15f*wire*cscale}
Cw_open_b open_b vss {0.15f*wire*cscale}
Cw_pulse_stack pulse_stack vss {0.15f*wire*cscale}
Cw_open open vss {0.15f*wire*cscale}
.ends dqs_gate
