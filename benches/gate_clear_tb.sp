Arm and clear of the strobe gate and divider on gate_en

* Supply
Vdd vdd 0 {vdd}

* stimulus begin
* Written by kouread/blocks.py (python3 -m kouread.blocks decks); edit the generator
* A request at code 0 with the strobe low, then high until after gate_en has fallen
* A gate left open passes the high strobe, so its output falls when the gate clears.
Vreq req_src 0 pwl(
+ 0 0 295.0000p 0 305.0000p {vdd} 895.0000p {vdd} 905.0000p 0)
Rreq req_src req_in 1000
Vrst rst_src 0 pwl(
+ 0 {vdd} 195.0000p {vdd} 205.0000p 0)
Rrst rst_src rst_in 1000
Vstrobe strobe_src 0 pwl(
+ 0 0 645.0000p 0 655.0000p {vdd} 1245.0000p {vdd} 1255.0000p 0)
Rstrobe strobe_src strobe_in 1000
.tran 1p 1450p 0 2p uic
* stimulus end

* Request at code 0, reset and strobe through 1 kohm and a code driver each
Xreq req_in gate_req vdd 0 code_drive
Xrst rst_in rst vdd 0 code_drive
Xstrobe strobe_in strobe vdd 0 code_drive
Vcode code 0 0

* Gate delay, strobe gate and divider as in the strobe path
* The divider's clock stays low, so its phases and word strobe never move.
Xgate_delay gate_req code code code code gate_en vdd 0 gate_delay
Xgate strobe gate_en close rst gated open vdd 0 dqs_gate
Xdivider clock_low open gate_en rst c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 wstb fw close vdd 0 clk_div
Vclock clock_low 0 0

* Strobe delay line input on the gate output
Ninp gated_load gated vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ninn gated_load gated 0 0 nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Cw_gated_load gated_load 0 {0.15f*wire*cscale}

* Newton tolerances of 0.1 mV and 1 nA: timing moves by under 0.1 ps, and each time point takes fewer iterations
.options vntol=1e-4 abstol=1e-9

.control
save v(gate_en) v(gated) v(strobe) v(xgate.opened) v(xdivider.clear)
run
write gate_clear_tb.raw
quit
.endc

.end
