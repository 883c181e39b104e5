* Per-bit deskew

* Select line driver, true and complement
.subckt deskew_select line_b line line_n vdd vss
Np_a line line_b vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ 8 fins: settles 64 fins of switch gate well inside a slot
Nn_a line line_b vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Np_b line_n line vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nn_b line_n line vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
.ends deskew_select

* Chain inverter that sets the unit step
.subckt deskew_stage in out vdd vss
Np out in vdd vdd pmos_slvt l=20n nfin=17 asej={aj(17)} adej={aj(17)} psej={pj(17)} pdej={pj(17)} $ 14+17 fins: sets the unit step, P wider for rise and fall balance at ss
Nn out in vss vss nmos_slvt l=20n nfin=14 asej={aj(14)} adej={aj(14)} psej={pj(14)} pdej={pj(14)}
.ends deskew_stage

* Switched load, a transmission gate onto a parked MOS gate pair
.subckt deskew_load node sel sel_n vdd vss
Nsn node sel switched vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)} $ 9 fins: a strong switch keeps the step linear in load count
Nsp node sel_n switched vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nr switched sel_n vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: parks the load low when off
Nln load switched vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)} $ 9+9 fins: gate cap large against wire
Nlp load switched vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Cw_switched switched vss {0.15f*wire*cscale}
Cw_load load vss {0.15f*wire*cscale}
.ends deskew_load

.subckt deskew in code4 code3 code2 code1 code0 out outb vdd vss

* Buffer the binary code bits
Nca0p c0n code0 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ 3 fins: light load on the code line
Nca0n c0n code0 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Xselect_c0 c0n c0 c0b vdd vss deskew_select
Nca1p c1n code1 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nca1n c1n code1 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Xselect_c1 c1n c1 c1b vdd vss deskew_select
Nca2p c2n code2 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nca2n c2n code2 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Xselect_c2 c2n c2 c2b vdd vss deskew_select

* Decode code4 and code3 to a thermometer
Nca4p t1n code4 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ 3 fins: light load on the code lines
Nca4n t1n code4 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnor4p nor4 code4 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnor3p t0n code3 nor4 vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnor4n t0n code4 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnor3n t0n code3 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnand4p t2n code4 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnand3p t2n code3 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnand4n t2n code4 nand3 vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnand3n nand3 code3 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Xselect_t0 t0n t0 t0b vdd vss deskew_select
Xselect_t1 t1n t1 t1b vdd vss deskew_select
Xselect_t2 t2n t2 t2b vdd vss deskew_select

* Drive the loaded chain
Ninp m0 in vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ 4+4 fins: input load limit
Ninn m0 in vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nprep m1 m0 vdd vdd pmos_slvt l=20n nfin=10 asej={aj(10)} adej={aj(10)} psej={pj(10)} pdej={pj(10)} $ 8+10 fins: fan-out 4 into the loaded chain
Npren m1 m0 vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}

* Loaded chain
* An edge-restoring stage follows each thermometer pair, so that every pair sees the same
* input slope.
Xstage1 m1 n1 vdd vss deskew_stage
Xstage2 n1 n2 vdd vss deskew_stage
Xrestore2 n2 r2 vdd vss deskew_stage
Xstage3 r2 n3 vdd vss deskew_stage
Xstage4 n3 n4 vdd vss deskew_stage
Xrestore4 n4 r4 vdd vss deskew_stage
Xstage5 r4 n5 vdd vss deskew_stage
Xstage6 n5 n6 vdd vss deskew_stage
Xrestore6 n6 r6 vdd vss deskew_stage
Xstage7 r6 n7 vdd vss deskew_stage
Xstage8 n7 n8 vdd vss deskew_stage
Xstage9 n8 n9 vdd vss deskew_stage

* Thermometer unit 1, on n1 and n2
Xload_t0_0 n1 t0 t0b vdd vss deskew_load
Xload_t0_1 n1 t0 t0b vdd vss deskew_load
Xload_t0_2 n1 t0 t0b vdd vss deskew_load
Xload_t0_3 n1 t0 t0b vdd vss deskew_load
Xload_t0_4 n2 t0 t0b vdd vss deskew_load
Xload_t0_5 n2 t0 t0b vdd vss deskew_load
Xload_t0_6 n2 t0 t0b vdd vss deskew_load
Xload_t0_7 n2 t0 t0b vdd vss deskew_load

* Thermometer unit 2, on n3 and n4
Xload_t1_0 n3 t1 t1b vdd vss deskew_load
Xload_t1_1 n3 t1 t1b vdd vss deskew_load
Xload_t1_2 n3 t1 t1b vdd vss deskew_load
Xload_t1_3 n3 t1 t1b vdd vss deskew_load
Xload_t1_4 n4 t1 t1b vdd vss deskew_load
Xload_t1_5 n4 t1 t1b vdd vss deskew_load
Xload_t1_6 n4 t1 t1b vdd vss deskew_load
Xload_t1_7 n4 t1 t1b vdd vss deskew_load

* Thermometer unit 3, on n5 and n6
Xload_t2_0 n5 t2 t2b vdd vss deskew_load
Xload_t2_1 n5 t2 t2b vdd vss deskew_load
Xload_t2_2 n5 t2 t2b vdd vss deskew_load
Xload_t2_3 n5 t2 t2b vdd vss deskew_load
Xload_t2_4 n6 t2 t2b vdd vss deskew_load
Xload_t2_5 n6 t2 t2b vdd vss deskew_load
Xload_t2_6 n6 t2 t2b vdd vss deskew_load
Xload_t2_7 n6 t2 t2b vdd vss deskew_load

* Binary weights 4, 2 and 1, split over n7 and n8
Xload_c2_0 n7 c2 c2b vdd vss deskew_load
Xload_c2_1 n7 c2 c2b vdd vss deskew_load
Xload_c2_2 n8 c2 c2b vdd vss deskew_load
Xload_c2_3 n8 c2 c2b vdd vss deskew_load
Xload_c1_0 n7 c1 c1b vdd vss deskew_load
Xload_c1_1 n8 c1 c1b vdd vss deskew_load
Xload_c0_0 n7 c0 c0b vdd vss deskew_load

* Dummy switch on n8, so that n7 and n8 carry the same junctions
Ndumsn n8 vss udum vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)} $ 9 fins: as a load switch, held off
Ndumsp n8 vdd udum vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Ndumr udum vdd vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* Split into complementary outputs
Noap p n9 vdd vdd pmos_slvt l=20n nfin=5 asej={aj(5)} adej={aj(5)} psej={pj(5)} pdej={pj(5)} $ 4+5 fins: drives the inputs of both samplers
Noan p n9 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nobp out p vdd vdd pmos_slvt l=20n nfin=5 asej={aj(5)} adej={aj(5)} psej={pj(5)} pdej={pj(5)}
Nobn out p vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntgn n9 vdd q vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ always-on pass gate: matches one inverter delay
Ntgp n9 vss q vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nocp outb q vdd vdd pmos_slvt l=20n nfin=5 asej={aj(5)} adej={aj(5)} psej={pj(5)} pdej={pj(5)}
Nocn outb q vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nkfp outb out vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: cross-coupled pair aligns the crossings
Nkfn outb out vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nkrp out outb vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nkrn out outb vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* Wire load
Cw_c0n c0n vss {0.15f*wire*cscale}
Cw_c0 c0 vss {0.15f*wire*cscale}
Cw_c0b c0b vss {0.15f*wire*cscale}
Cw_c1n c1n vss {0.15f*wire*cscale}
Cw_c1 c1 vss {0.15f*wire*cscale}
Cw_c1b c1b vss {0.15f*wire*cscale}
Cw_c2n c2n vss {0.15f*wire*cscale}
Cw_c2 c2 vss {0.15f*wire*cscale}
Cw_c2b c2b vss {0.15f*wire*cscale}
Cw_t0n t0n vss {0.15f*wire*cscale}
Cw_t1n t1n vss {0.15f*wire*cscale}
Cw_t2n t2n vss {0.15f*wire*cscale}
Cw_nor4 nor4 vss {0.15f*wire*cscale}
Cw_nand3 nand3 vss {0.15f*wire*cscale}
Cw_t0 t0 vss {0.15f*wire*cscale}
Cw_t1 t1 vss {0.15f*wire*cscale}
Cw_t2 t2 vss {0.15f*wire*cscale}
Cw_t0b t0b vss {0.15f*wire*cscale}
Cw_t1b t1b vss {0.15f*wire*cscale}
Cw_t2b t2b vss {0.15f*wire*cscale}
Cw_m0 m0 vss {0.15f*wire*cscale}
Cw_m1 m1 vss {0.15f*wire*cscale}
Cw_n1 n1 vss {0.15f*wire*cscale}
Cw_n2 n2 vss {0.15f*wire*cscale}
Cw_r2 r2 vss {0.15f*wire*cscale}
Cw_n3 n3 vss {0.15f*wire*cscale}
Cw_n4 n4 vss {0.15f*wire*cscale}
Cw_r4 r4 vss {0.15f*wire*cscale}
Cw_n5 n5 vss {0.15f*wire*cscale}
Cw_n6 n6 vss {0.15f*wire*cscale}
Cw_r6 r6 vss {0.15f*wire*cscale}
Cw_n7 n7 vss {0.15f*wire*cscale}
Cw_n8 n8 vss {0.15f*wire*cscale}
Cw_n9 n9 vss {0.15f*wire*cscale}
Cw_udum udum vss {0.15f*wire*cscale}
Cw_p p vss {0.15f*wire*cscale}
Cw_q q vss {0.15f*wire*cscale}
Cw_out out vss {0.15f*wire*cscale}
Cw_outb outb vss {0.15f*wire*cscale}
.ends deskew
