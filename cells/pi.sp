* Phase interpolator
.subckt pi even odd code3 code2 code1 code0 out outb vdd vss

* Code buffers
* 2 and 4 fins: static lines into the select gates
Ncode0ip code0b code0 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncode0in code0b code0 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncode0tp c0 code0b vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncode0tn c0 code0b vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncode0cp c0b c0 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncode0cn c0b c0 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncode1ip code1b code1 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncode1in code1b code1 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncode1tp c1 code1b vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncode1tn c1 code1b vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncode1cp c1b c1 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncode1cn c1b c1 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncode2ip code2b code2 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncode2in code2b code2 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncode2tp c2 code2b vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncode2tn c2 code2b vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncode2cp c2b c2 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncode2cn c2b c2 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncode3ip code3b code3 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncode3in code3b code3 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncode3tp c3 code3b vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncode3tn c3 code3b vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncode3cp c3b c3 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncode3cn c3b c3 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* Reflect the weights on odd taps
* A select is its step bit xor the tap parity, so the odd input gets p units at even t and 8-p at odd t
* 2 fins: static lines
Nxor0pa xor0_up c0 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor0pb xor0_up c3 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor0pc sel0 c0b xor0_up vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor0pd sel0 c3b xor0_up vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor0na sel0 c0 xor0_da vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor0nb xor0_da c3 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor0nc sel0 c0b xor0_db vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor0nd xor0_db c3b vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nsel0ip sel0b sel0 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nsel0in sel0b sel0 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor1pa xor1_up c1 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor1pb xor1_up c3 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor1pc sel1 c1b xor1_up vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor1pd sel1 c3b xor1_up vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor1na sel1 c1 xor1_da vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor1nb xor1_da c3 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor1nc sel1 c1b xor1_db vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor1nd xor1_db c3b vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nsel1ip sel1b sel1 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nsel1in sel1b sel1 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor2pa xor2_up c2 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor2pb xor2_up c3 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor2pc sel2 c2b xor2_up vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor2pd sel2 c3b xor2_up vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor2na sel2 c2 xor2_da vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor2nb xor2_da c3 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor2nc sel2 c2b xor2_db vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nxor2nd xor2_db c3b vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nsel2ip sel2b sel2 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nsel2in sel2b sel2 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Unit groups of 1, 1, 2 and 4 units
* The first group follows the parity alone, so the even input keeps one unit at p=7 on even t
* 2 fins a unit: eight units in all drive the mix node
Nu0opa u0o_up odd vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nu0ope mix c3b u0o_up vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nu0one mix c3 u0o_dn vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nu0ona u0o_dn odd vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nu0epa u0e_up even vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nu0epe mix c3 u0e_up vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nu0ene mix c3b u0e_dn vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nu0ena u0e_dn even vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nu1opa u1o_up odd vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nu1ope mix sel0b u1o_up vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nu1one mix sel0 u1o_dn vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nu1ona u1o_dn odd vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nu1epa u1e_up even vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nu1epe mix sel0 u1e_up vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nu1ene mix sel0b u1e_dn vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nu1ena u1e_dn even vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nu2opa u2o_up odd vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nu2ope mix sel1b u2o_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nu2one mix sel1 u2o_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nu2ona u2o_dn odd vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nu2epa u2e_up even vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nu2epe mix sel1 u2e_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nu2ene mix sel1b u2e_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nu2ena u2e_dn even vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nu3opa u3o_up odd vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nu3ope mix sel2b u3o_up vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nu3one mix sel2 u3o_dn vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nu3ona u3o_dn odd vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nu3epa u3e_up even vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nu3epe mix sel2 u3e_up vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nu3ene mix sel2b u3e_dn vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nu3ena u3e_dn even vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}

* Output drivers
* 4 fins: drives the clock buffer input, outb is a 2-fin copy
Noutap out mix vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Noutan out mix vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Noutbp outb out vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Noutbn outb out vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Wire load
Cw_code0b code0b vss {0.15f*wire*cscale}
Cw_c0 c0 vss {0.15f*wire*cscale}
Cw_c0b c0b vss {0.15f*wire*cscale}
Cw_code1b code1b vss {0.15f*wire*cscale}
Cw_c1 c1 vss {0.15f*wire*cscale}
Cw_c1b c1b vss {0.15f*wire*cscale}
Cw_code2b code2b vss {0.15f*wire*cscale}
Cw_c2 c2 vss {0.15f*wire*cscale}
Cw_c2b c2b vss {0.15f*wire*cscale}
Cw_code3b code3b vss {0.15f*wire*cscale}
Cw_c3 c3 vss {0.15f*wire*cscale}
Cw_c3b c3b vss {0.15f*wire*cscale}
Cw_xor0_up xor0_up vss {0.15f*wire*cscale}
Cw_xor0_da xor0_da vss {0.15f*wire*cscale}
Cw_xor0_db xor0_db vss {0.15f*wire*cscale}
Cw_sel0 sel0 vss {0.15f*wire*cscale}
Cw_sel0b sel0b vss {0.15f*wire*cscale}
Cw_xor1_up xor1_up vss {0.15f*wire*cscale}
Cw_xor1_da xor1_da vss {0.15f*wire*cscale}
Cw_xor1_db xor1_db vss {0.15f*wire*cscale}
Cw_sel1 sel1 vss {0.15f*wire*cscale}
Cw_sel1b sel1b vss {0.15f*wire*cscale}
Cw_xor2_up xor2_up vss {0.15f*wire*cscale}
Cw_xor2_da xor2_da vss {0.15f*wire*cscale}
Cw_xor2_db xor2_db vss {0.15f*wire*cscale}
Cw_sel2 sel2 vss {0.15f*wire*cscale}
Cw_sel2b sel2b vss {0.15f*wire*cscale}
Cw_u0o_up u0o_up vss {0.15f*wire*cscale}
Cw_u0o_dn u0o_dn vss {0.15f*wire*cscale}
Cw_mix mix vss {0.15f*wire*cscale}
Cw_u0e_up u0e_up vss {0.15f*wire*cscale}
Cw_u0e_dn u0e_dn vss {0.15f*wire*cscale}
Cw_u1o_up u1o_up vss {0.15f*wire*cscale}
Cw_u1o_dn u1o_dn vss {0.15f*wire*cscale}
Cw_u1e_up u1e_up vss {0.15f*wire*cscale}
Cw_u1e_dn u1e_dn vss {0.15f*wire*cscale}
Cw_u2o_up u2o_up vss {0.15f*wire*cscale}
Cw_u2o_dn u2o_dn vss {0.15f*wire*cscale}
Cw_u2e_up u2e_up vss {0.15f*wire*cscale}
Cw_u2e_dn u2e_dn vss {0.15f*wire*cscale}
Cw_u3o_up u3o_up vss {0.15f*wire*cscale}
Cw_u3o_dn u3o_dn vss {0.15f*wire*cscale}
Cw_u3e_up u3e_up vss {0.15f*wire*cscale}
Cw_u3e_dn u3e_dn vss {0.15f*wire*cscale}
Cw_out out vss {0.15f*wire*cscale}
Cw_outb outb vss {0.15f*wire*cscale}
.ends pi
