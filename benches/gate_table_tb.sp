Gate delay at every code, one request a code

* Supply
Vdd vdd 0 {vdd}

* stimulus begin
* Written by kouread/blocks.py (python3 -m kouread.blocks decks); edit the generator
* One request a code, the next code set once the falling request has left the delay
Vreq req_src 0 pwl(
+ 0 0 595.0000p 0 605.0000p {vdd} 995.0000p {vdd} 1005.0000p 0 1645.0000p 0 1655.0000p {vdd} 2045.0000p {vdd}
+ 2055.0000p 0 2955.0000p 0 2965.0000p {vdd} 3355.0000p {vdd} 3365.0000p 0 4525.0000p 0 4535.0000p {vdd} 4925.0000p {vdd}
+ 4935.0000p 0 6355.0000p 0 6365.0000p {vdd} 6755.0000p {vdd} 6765.0000p 0 8445.0000p 0 8455.0000p {vdd} 8845.0000p {vdd}
+ 8855.0000p 0 10795.0000p 0 10805.0000p {vdd} 11195.0000p {vdd} 11205.0000p 0 13405.0000p 0 13415.0000p {vdd} 13805.0000p {vdd}
+ 13815.0000p 0 16275.0000p 0 16285.0000p {vdd} 16675.0000p {vdd} 16685.0000p 0 19405.0000p 0 19415.0000p {vdd} 19805.0000p {vdd}
+ 19815.0000p 0 22795.0000p 0 22805.0000p {vdd} 23195.0000p {vdd} 23205.0000p 0 26445.0000p 0 26455.0000p {vdd} 26845.0000p {vdd}
+ 26855.0000p 0 30355.0000p 0 30365.0000p {vdd} 30755.0000p {vdd} 30765.0000p 0 34525.0000p 0 34535.0000p {vdd} 34925.0000p {vdd}
+ 34935.0000p 0 38955.0000p 0 38965.0000p {vdd} 39355.0000p {vdd} 39365.0000p 0 43645.0000p 0 43655.0000p {vdd} 44045.0000p {vdd}
+ 44055.0000p 0)
Rreq req_src req_in 1000
Vg0 g0_src 0 pwl(
+ 0 0 1345.0000p 0 1355.0000p {vdd} 2655.0000p {vdd} 2665.0000p 0 4225.0000p 0 4235.0000p {vdd} 6055.0000p {vdd}
+ 6065.0000p 0 8145.0000p 0 8155.0000p {vdd} 10495.0000p {vdd} 10505.0000p 0 13105.0000p 0 13115.0000p {vdd} 15975.0000p {vdd}
+ 15985.0000p 0 19105.0000p 0 19115.0000p {vdd} 22495.0000p {vdd} 22505.0000p 0 26145.0000p 0 26155.0000p {vdd} 30055.0000p {vdd}
+ 30065.0000p 0 34225.0000p 0 34235.0000p {vdd} 38655.0000p {vdd} 38665.0000p 0 43345.0000p 0 43355.0000p {vdd})
Rg0 g0_src g0_in 1000
Vg1 g1_src 0 pwl(
+ 0 0 2655.0000p 0 2665.0000p {vdd} 6055.0000p {vdd} 6065.0000p 0 10495.0000p 0 10505.0000p {vdd} 15975.0000p {vdd}
+ 15985.0000p 0 22495.0000p 0 22505.0000p {vdd} 30055.0000p {vdd} 30065.0000p 0 38655.0000p 0 38665.0000p {vdd})
Rg1 g1_src g1_in 1000
Vg2 g2_src 0 pwl(
+ 0 0 6055.0000p 0 6065.0000p {vdd} 15975.0000p {vdd} 15985.0000p 0 30055.0000p 0 30065.0000p {vdd})
Rg2 g2_src g2_in 1000
Vg3 g3_src 0 pwl(
+ 0 0 15975.0000p 0 15985.0000p {vdd})
Rg3 g3_src g3_in 1000
Vrst rst_src 0 pwl(
+ 0 {vdd} 195.0000p {vdd} 205.0000p 0)
Rrst rst_src rst_in 1000
.tran 1p 48300p 0 5p uic
* stimulus end

* Request and code bits through 1 kohm and a code driver each, as the logic drives them
Xreq req_in gate_req vdd 0 code_drive
Xg0 g0_in g0 vdd 0 code_drive
Xg1 g1_in g1 vdd 0 code_drive
Xg2 g2_in g2 vdd 0 code_drive
Xg3 g3_in g3 vdd 0 code_drive
Xrst rst_in rst vdd 0 code_drive

* Gate delay, loaded by the strobe gate and the divider's gate_en input
* The strobe stays low, so the gate opens and clears once a code. The divider's gate_en input
* is its one 1+1 fin gate pair, which gate_clear_tb.sp times with the whole divider.
Xgate_delay gate_req g3 g2 g1 g0 gate_en vdd 0 gate_delay
Vstrobe strobe 0 0
Vclose close 0 0
Xgate strobe gate_en close rst gated open vdd 0 dqs_gate
Ndivp hold_set gate_en vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ndivn hold_set gate_en hold_stack 0 nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Rdiv hold_stack 0 1meg
Cw_hold_set hold_set 0 {0.15f*wire*cscale}

* Divider open input and strobe delay line input on the gate's outputs
Xopen_load open open_load vdd 0 code_drive
Ninp gated_load gated vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ninn gated_load gated 0 0 nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Cw_gated_load gated_load 0 {0.15f*wire*cscale}

* Newton tolerances of 0.1 mV and 1 nA: timing moves by under 0.1 ps, and each time point takes fewer iterations
.options vntol=1e-4 abstol=1e-9

.control
save v(req_src) v(gate_en)
run
write gate_table_tb.raw
quit
.endc

.end
