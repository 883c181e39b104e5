* Per-bit deskew
* Written by cellgen/deskew.py; edit the generator, not this file
.subckt deskew in code4 code3 code2 code1 code0 out outb vdd vss

* Code buffers
Nca0p c0n code0 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ 3 fins: light load on the code line
Nca0n c0n code0 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncs0p c0 c0n vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ 8 fins: settles 64 fins of switch gate well inside a slot
Ncs0n c0 c0n vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncb0p c0b c0 vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncb0n c0b c0 vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nca1p c1n code1 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nca1n c1n code1 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncs1p c1 c1n vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncs1n c1 c1n vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncb1p c1b c1 vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncb1n c1b c1 vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nca2p c2n code2 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nca2n c2n code2 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncs2p c2 c2n vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncs2n c2 c2n vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncb2p c2b c2 vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncb2n c2b c2 vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}

* Thermometer decode of code4 and code3
Nca4p t1n code4 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nca4n t1n code4 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnor4p nor4 code4 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnor3p t0n code3 nor4 vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnor4n t0n code4 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnor3n t0n code3 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnand4p t2n code4 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnand3p t2n code3 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnand4n t2n code4 nand3 vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnand3n nand3 code3 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncst0p t0 t0n vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncst0n t0 t0n vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncbt0p t0b t0 vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncbt0n t0b t0 vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncst1p t1 t1n vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncst1n t1 t1n vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncbt1p t1b t1 vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncbt1n t1b t1 vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncst2p t2 t2n vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncst2n t2 t2n vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncbt2p t2b t2 vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncbt2n t2b t2 vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}

* Input and pre-driver
Ninp m0 in vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ 4+4 fins: input load limit
Ninn m0 in vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nprep m1 m0 vdd vdd pmos_slvt l=20n nfin=10 asej={aj(10)} adej={aj(10)} psej={pj(10)} pdej={pj(10)} $ 8+10 fins: fan-out 4 into the loaded chain
Npren m1 m0 vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}

* Loaded chain
Nd1p n1 m1 vdd vdd pmos_slvt l=20n nfin=17 asej={aj(17)} adej={aj(17)} psej={pj(17)} pdej={pj(17)} $ 14+17 fins: sets the unit step, P wider for rise and fall balance at ss
Nd1n n1 m1 vss vss nmos_slvt l=20n nfin=14 asej={aj(14)} adej={aj(14)} psej={pj(14)} pdej={pj(14)}
Nd2p n2 n1 vdd vdd pmos_slvt l=20n nfin=17 asej={aj(17)} adej={aj(17)} psej={pj(17)} pdej={pj(17)}
Nd2n n2 n1 vss vss nmos_slvt l=20n nfin=14 asej={aj(14)} adej={aj(14)} psej={pj(14)} pdej={pj(14)}
* Restore the edge between load pairs so that each pair sees the same input slope
Nr2p r2 n2 vdd vdd pmos_slvt l=20n nfin=17 asej={aj(17)} adej={aj(17)} psej={pj(17)} pdej={pj(17)}
Nr2n r2 n2 vss vss nmos_slvt l=20n nfin=14 asej={aj(14)} adej={aj(14)} psej={pj(14)} pdej={pj(14)}
Nd3p n3 r2 vdd vdd pmos_slvt l=20n nfin=17 asej={aj(17)} adej={aj(17)} psej={pj(17)} pdej={pj(17)}
Nd3n n3 r2 vss vss nmos_slvt l=20n nfin=14 asej={aj(14)} adej={aj(14)} psej={pj(14)} pdej={pj(14)}
Nd4p n4 n3 vdd vdd pmos_slvt l=20n nfin=17 asej={aj(17)} adej={aj(17)} psej={pj(17)} pdej={pj(17)}
Nd4n n4 n3 vss vss nmos_slvt l=20n nfin=14 asej={aj(14)} adej={aj(14)} psej={pj(14)} pdej={pj(14)}
Nr4p r4 n4 vdd vdd pmos_slvt l=20n nfin=17 asej={aj(17)} adej={aj(17)} psej={pj(17)} pdej={pj(17)}
Nr4n r4 n4 vss vss nmos_slvt l=20n nfin=14 asej={aj(14)} adej={aj(14)} psej={pj(14)} pdej={pj(14)}
Nd5p n5 r4 vdd vdd pmos_slvt l=20n nfin=17 asej={aj(17)} adej={aj(17)} psej={pj(17)} pdej={pj(17)}
Nd5n n5 r4 vss vss nmos_slvt l=20n nfin=14 asej={aj(14)} adej={aj(14)} psej={pj(14)} pdej={pj(14)}
Nd6p n6 n5 vdd vdd pmos_slvt l=20n nfin=17 asej={aj(17)} adej={aj(17)} psej={pj(17)} pdej={pj(17)}
Nd6n n6 n5 vss vss nmos_slvt l=20n nfin=14 asej={aj(14)} adej={aj(14)} psej={pj(14)} pdej={pj(14)}
Nr6p r6 n6 vdd vdd pmos_slvt l=20n nfin=17 asej={aj(17)} adej={aj(17)} psej={pj(17)} pdej={pj(17)}
Nr6n r6 n6 vss vss nmos_slvt l=20n nfin=14 asej={aj(14)} adej={aj(14)} psej={pj(14)} pdej={pj(14)}
Nd7p n7 r6 vdd vdd pmos_slvt l=20n nfin=17 asej={aj(17)} adej={aj(17)} psej={pj(17)} pdej={pj(17)}
Nd7n n7 r6 vss vss nmos_slvt l=20n nfin=14 asej={aj(14)} adej={aj(14)} psej={pj(14)} pdej={pj(14)}
Nd8p n8 n7 vdd vdd pmos_slvt l=20n nfin=17 asej={aj(17)} adej={aj(17)} psej={pj(17)} pdej={pj(17)}
Nd8n n8 n7 vss vss nmos_slvt l=20n nfin=14 asej={aj(14)} adej={aj(14)} psej={pj(14)} pdej={pj(14)}
Nd9p n9 n8 vdd vdd pmos_slvt l=20n nfin=17 asej={aj(17)} adej={aj(17)} psej={pj(17)} pdej={pj(17)}
Nd9n n9 n8 vss vss nmos_slvt l=20n nfin=14 asej={aj(14)} adej={aj(14)} psej={pj(14)} pdej={pj(14)}

* Thermometer unit 1
Nt0_0sn n1 t0 ut0_0 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)} $ 9 fins: a strong switch keeps the step linear in load count
Nt0_0sp n1 t0b ut0_0 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_0r ut0_0 t0b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: parks the load low when off
Nt0_0ln ot0_0 ut0_0 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)} $ 9+9 fins: gate cap large against wire
Nt0_0lp ot0_0 ut0_0 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_1sn n1 t0 ut0_1 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_1sp n1 t0b ut0_1 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_1r ut0_1 t0b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt0_1ln ot0_1 ut0_1 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_1lp ot0_1 ut0_1 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_2sn n1 t0 ut0_2 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_2sp n1 t0b ut0_2 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_2r ut0_2 t0b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt0_2ln ot0_2 ut0_2 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_2lp ot0_2 ut0_2 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_3sn n1 t0 ut0_3 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_3sp n1 t0b ut0_3 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_3r ut0_3 t0b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt0_3ln ot0_3 ut0_3 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_3lp ot0_3 ut0_3 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_4sn n2 t0 ut0_4 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_4sp n2 t0b ut0_4 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_4r ut0_4 t0b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt0_4ln ot0_4 ut0_4 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_4lp ot0_4 ut0_4 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_5sn n2 t0 ut0_5 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_5sp n2 t0b ut0_5 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_5r ut0_5 t0b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt0_5ln ot0_5 ut0_5 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_5lp ot0_5 ut0_5 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_6sn n2 t0 ut0_6 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_6sp n2 t0b ut0_6 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_6r ut0_6 t0b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt0_6ln ot0_6 ut0_6 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_6lp ot0_6 ut0_6 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_7sn n2 t0 ut0_7 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_7sp n2 t0b ut0_7 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_7r ut0_7 t0b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt0_7ln ot0_7 ut0_7 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt0_7lp ot0_7 ut0_7 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}

* Thermometer unit 2
Nt1_0sn n3 t1 ut1_0 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_0sp n3 t1b ut1_0 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_0r ut1_0 t1b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt1_0ln ot1_0 ut1_0 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_0lp ot1_0 ut1_0 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_1sn n3 t1 ut1_1 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_1sp n3 t1b ut1_1 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_1r ut1_1 t1b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt1_1ln ot1_1 ut1_1 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_1lp ot1_1 ut1_1 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_2sn n3 t1 ut1_2 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_2sp n3 t1b ut1_2 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_2r ut1_2 t1b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt1_2ln ot1_2 ut1_2 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_2lp ot1_2 ut1_2 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_3sn n3 t1 ut1_3 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_3sp n3 t1b ut1_3 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_3r ut1_3 t1b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt1_3ln ot1_3 ut1_3 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_3lp ot1_3 ut1_3 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_4sn n4 t1 ut1_4 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_4sp n4 t1b ut1_4 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_4r ut1_4 t1b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt1_4ln ot1_4 ut1_4 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_4lp ot1_4 ut1_4 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_5sn n4 t1 ut1_5 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_5sp n4 t1b ut1_5 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_5r ut1_5 t1b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt1_5ln ot1_5 ut1_5 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_5lp ot1_5 ut1_5 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_6sn n4 t1 ut1_6 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_6sp n4 t1b ut1_6 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_6r ut1_6 t1b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt1_6ln ot1_6 ut1_6 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_6lp ot1_6 ut1_6 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_7sn n4 t1 ut1_7 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_7sp n4 t1b ut1_7 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_7r ut1_7 t1b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt1_7ln ot1_7 ut1_7 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt1_7lp ot1_7 ut1_7 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}

* Thermometer unit 3
Nt2_0sn n5 t2 ut2_0 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_0sp n5 t2b ut2_0 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_0r ut2_0 t2b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt2_0ln ot2_0 ut2_0 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_0lp ot2_0 ut2_0 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_1sn n5 t2 ut2_1 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_1sp n5 t2b ut2_1 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_1r ut2_1 t2b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt2_1ln ot2_1 ut2_1 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_1lp ot2_1 ut2_1 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_2sn n5 t2 ut2_2 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_2sp n5 t2b ut2_2 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_2r ut2_2 t2b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt2_2ln ot2_2 ut2_2 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_2lp ot2_2 ut2_2 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_3sn n5 t2 ut2_3 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_3sp n5 t2b ut2_3 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_3r ut2_3 t2b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt2_3ln ot2_3 ut2_3 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_3lp ot2_3 ut2_3 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_4sn n6 t2 ut2_4 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_4sp n6 t2b ut2_4 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_4r ut2_4 t2b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt2_4ln ot2_4 ut2_4 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_4lp ot2_4 ut2_4 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_5sn n6 t2 ut2_5 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_5sp n6 t2b ut2_5 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_5r ut2_5 t2b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt2_5ln ot2_5 ut2_5 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_5lp ot2_5 ut2_5 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_6sn n6 t2 ut2_6 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_6sp n6 t2b ut2_6 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_6r ut2_6 t2b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt2_6ln ot2_6 ut2_6 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_6lp ot2_6 ut2_6 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_7sn n6 t2 ut2_7 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_7sp n6 t2b ut2_7 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_7r ut2_7 t2b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt2_7ln ot2_7 ut2_7 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nt2_7lp ot2_7 ut2_7 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}

* Binary weight 4
Nc2_0sn n7 c2 uc2_0 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc2_0sp n7 c2b uc2_0 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc2_0r uc2_0 c2b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nc2_0ln oc2_0 uc2_0 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc2_0lp oc2_0 uc2_0 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc2_1sn n7 c2 uc2_1 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc2_1sp n7 c2b uc2_1 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc2_1r uc2_1 c2b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nc2_1ln oc2_1 uc2_1 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc2_1lp oc2_1 uc2_1 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc2_2sn n8 c2 uc2_2 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc2_2sp n8 c2b uc2_2 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc2_2r uc2_2 c2b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nc2_2ln oc2_2 uc2_2 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc2_2lp oc2_2 uc2_2 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc2_3sn n8 c2 uc2_3 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc2_3sp n8 c2b uc2_3 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc2_3r uc2_3 c2b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nc2_3ln oc2_3 uc2_3 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc2_3lp oc2_3 uc2_3 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}

* Binary weight 2
Nc1_0sn n7 c1 uc1_0 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc1_0sp n7 c1b uc1_0 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc1_0r uc1_0 c1b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nc1_0ln oc1_0 uc1_0 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc1_0lp oc1_0 uc1_0 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc1_1sn n8 c1 uc1_1 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc1_1sp n8 c1b uc1_1 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc1_1r uc1_1 c1b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nc1_1ln oc1_1 uc1_1 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc1_1lp oc1_1 uc1_1 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}

* Binary weight 1
Nc0_0sn n7 c0 uc0_0 vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc0_0sp n7 c0b uc0_0 vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc0_0r uc0_0 c0b vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nc0_0ln oc0_0 uc0_0 vss vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Nc0_0lp oc0_0 uc0_0 vdd vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}

* Dummy switch on n8 for equal junction load
Ndumsn n8 vss udum vss nmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Ndumsp n8 vdd udum vdd pmos_slvt l=20n nfin=9 asej={aj(9)} adej={aj(9)} psej={pj(9)} pdej={pj(9)}
Ndumr udum vdd vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* Complementary outputs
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
Cw_ut0_0 ut0_0 vss {0.15f*wire*cscale}
Cw_ot0_0 ot0_0 vss {0.15f*wire*cscale}
Cw_ut0_1 ut0_1 vss {0.15f*wire*cscale}
Cw_ot0_1 ot0_1 vss {0.15f*wire*cscale}
Cw_ut0_2 ut0_2 vss {0.15f*wire*cscale}
Cw_ot0_2 ot0_2 vss {0.15f*wire*cscale}
Cw_ut0_3 ut0_3 vss {0.15f*wire*cscale}
Cw_ot0_3 ot0_3 vss {0.15f*wire*cscale}
Cw_ut0_4 ut0_4 vss {0.15f*wire*cscale}
Cw_ot0_4 ot0_4 vss {0.15f*wire*cscale}
Cw_ut0_5 ut0_5 vss {0.15f*wire*cscale}
Cw_ot0_5 ot0_5 vss {0.15f*wire*cscale}
Cw_ut0_6 ut0_6 vss {0.15f*wire*cscale}
Cw_ot0_6 ot0_6 vss {0.15f*wire*cscale}
Cw_ut0_7 ut0_7 vss {0.15f*wire*cscale}
Cw_ot0_7 ot0_7 vss {0.15f*wire*cscale}
Cw_ut1_0 ut1_0 vss {0.15f*wire*cscale}
Cw_ot1_0 ot1_0 vss {0.15f*wire*cscale}
Cw_ut1_1 ut1_1 vss {0.15f*wire*cscale}
Cw_ot1_1 ot1_1 vss {0.15f*wire*cscale}
Cw_ut1_2 ut1_2 vss {0.15f*wire*cscale}
Cw_ot1_2 ot1_2 vss {0.15f*wire*cscale}
Cw_ut1_3 ut1_3 vss {0.15f*wire*cscale}
Cw_ot1_3 ot1_3 vss {0.15f*wire*cscale}
Cw_ut1_4 ut1_4 vss {0.15f*wire*cscale}
Cw_ot1_4 ot1_4 vss {0.15f*wire*cscale}
Cw_ut1_5 ut1_5 vss {0.15f*wire*cscale}
Cw_ot1_5 ot1_5 vss {0.15f*wire*cscale}
Cw_ut1_6 ut1_6 vss {0.15f*wire*cscale}
Cw_ot1_6 ot1_6 vss {0.15f*wire*cscale}
Cw_ut1_7 ut1_7 vss {0.15f*wire*cscale}
Cw_ot1_7 ot1_7 vss {0.15f*wire*cscale}
Cw_ut2_0 ut2_0 vss {0.15f*wire*cscale}
Cw_ot2_0 ot2_0 vss {0.15f*wire*cscale}
Cw_ut2_1 ut2_1 vss {0.15f*wire*cscale}
Cw_ot2_1 ot2_1 vss {0.15f*wire*cscale}
Cw_ut2_2 ut2_2 vss {0.15f*wire*cscale}
Cw_ot2_2 ot2_2 vss {0.15f*wire*cscale}
Cw_ut2_3 ut2_3 vss {0.15f*wire*cscale}
Cw_ot2_3 ot2_3 vss {0.15f*wire*cscale}
Cw_ut2_4 ut2_4 vss {0.15f*wire*cscale}
Cw_ot2_4 ot2_4 vss {0.15f*wire*cscale}
Cw_ut2_5 ut2_5 vss {0.15f*wire*cscale}
Cw_ot2_5 ot2_5 vss {0.15f*wire*cscale}
Cw_ut2_6 ut2_6 vss {0.15f*wire*cscale}
Cw_ot2_6 ot2_6 vss {0.15f*wire*cscale}
Cw_ut2_7 ut2_7 vss {0.15f*wire*cscale}
Cw_ot2_7 ot2_7 vss {0.15f*wire*cscale}
Cw_uc2_0 uc2_0 vss {0.15f*wire*cscale}
Cw_oc2_0 oc2_0 vss {0.15f*wire*cscale}
Cw_uc2_1 uc2_1 vss {0.15f*wire*cscale}
Cw_oc2_1 oc2_1 vss {0.15f*wire*cscale}
Cw_uc2_2 uc2_2 vss {0.15f*wire*cscale}
Cw_oc2_2 oc2_2 vss {0.15f*wire*cscale}
Cw_uc2_3 uc2_3 vss {0.15f*wire*cscale}
Cw_oc2_3 oc2_3 vss {0.15f*wire*cscale}
Cw_uc1_0 uc1_0 vss {0.15f*wire*cscale}
Cw_oc1_0 oc1_0 vss {0.15f*wire*cscale}
Cw_uc1_1 uc1_1 vss {0.15f*wire*cscale}
Cw_oc1_1 oc1_1 vss {0.15f*wire*cscale}
Cw_uc0_0 uc0_0 vss {0.15f*wire*cscale}
Cw_oc0_0 oc0_0 vss {0.15f*wire*cscale}
Cw_udum udum vss {0.15f*wire*cscale}
Cw_p p vss {0.15f*wire*cscale}
Cw_q q vss {0.15f*wire*cscale}
Cw_out out vss {0.15f*wire*cscale}
Cw_outb outb vss {0.15f*wire*cscale}
.ends deskew
