* Strobe delay line
.subckt dqs_delay in code3 code2 code1 code0 out_even out_odd vdd vss

* Input buffer
* 4 fins: the edge into tap 0 matches a tap stage
Nbuf1p inb in vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nbuf1n inb in vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nbuf2p tap0 inb vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nbuf2n tap0 inb vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* Tap chain, two inverters a tap
* 4 fins slvt: 6.1 ps a tap at ff_cold and 12.6 ps at ss_hot with wire 2
Ntap1ap mid1 tap0 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap1an mid1 tap0 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap1bp tap1 mid1 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap1bn tap1 mid1 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap2ap mid2 tap1 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap2an mid2 tap1 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap2bp tap2 mid2 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap2bn tap2 mid2 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap3ap mid3 tap2 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap3an mid3 tap2 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap3bp tap3 mid3 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap3bn tap3 mid3 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap4ap mid4 tap3 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap4an mid4 tap3 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap4bp tap4 mid4 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap4bn tap4 mid4 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap5ap mid5 tap4 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap5an mid5 tap4 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap5bp tap5 mid5 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap5bn tap5 mid5 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap6ap mid6 tap5 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap6an mid6 tap5 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap6bp tap6 mid6 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap6bn tap6 mid6 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap7ap mid7 tap6 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap7an mid7 tap6 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap7bp tap7 mid7 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap7bn tap7 mid7 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap8ap mid8 tap7 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap8an mid8 tap7 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap8bp tap8 mid8 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap8bn tap8 mid8 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap9ap mid9 tap8 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap9an mid9 tap8 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap9bp tap9 mid9 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap9bn tap9 mid9 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap10ap mid10 tap9 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap10an mid10 tap9 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap10bp tap10 mid10 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap10bn tap10 mid10 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap11ap mid11 tap10 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap11an mid11 tap10 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap11bp tap11 mid11 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap11bn tap11 mid11 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap12ap mid12 tap11 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap12an mid12 tap11 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap12bp tap12 mid12 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap12bn tap12 mid12 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap13ap mid13 tap12 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap13an mid13 tap12 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap13bp tap13 mid13 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap13bn tap13 mid13 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap14ap mid14 tap13 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap14an mid14 tap13 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap14bp tap14 mid14 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap14bn tap14 mid14 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap15ap mid15 tap14 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap15an mid15 tap14 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap15bp tap15 mid15 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap15bn tap15 mid15 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap16ap mid16 tap15 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap16an mid16 tap15 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap16bp tap16 mid16 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntap16bn tap16 mid16 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* Tap buffers
* 3 fins: each tap node sees one fixed load, whatever the code, and the mux gets a full swing
Ntb0p tb0 tap0 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb0n tb0 tap0 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb1p tb1 tap1 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb1n tb1 tap1 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb2p tb2 tap2 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb2n tb2 tap2 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb3p tb3 tap3 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb3n tb3 tap3 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb4p tb4 tap4 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb4n tb4 tap4 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb5p tb5 tap5 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb5n tb5 tap5 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb6p tb6 tap6 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb6n tb6 tap6 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb7p tb7 tap7 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb7n tb7 tap7 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb8p tb8 tap8 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb8n tb8 tap8 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb9p tb9 tap9 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb9n tb9 tap9 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb10p tb10 tap10 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb10n tb10 tap10 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb11p tb11 tap11 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb11n tb11 tap11 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb12p tb12 tap12 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb12n tb12 tap12 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb13p tb13 tap13 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb13n tb13 tap13 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb14p tb14 tap14 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb14n tb14 tap14 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb15p tb15 tap15 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb15n tb15 tap15 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb16p tb16 tap16 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ntb16n tb16 tap16 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}

* Dummy gate loads
* Give buffers 0 and 16 the second mux input, and tap 16 the next tap stage, that the others drive
Ndum0p dummy0 tb0 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ndum0n dummy0 tb0 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ndum16p dummy16 tb16 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ndum16n dummy16 tb16 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ndumnextp dummynext tap16 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ndumnextn dummynext tap16 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* Code buffers
* 3 and 8 fins: each select line drives 64 fins of enable gates and must settle well inside a clock cycle
Ncode0ip code0b code0 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncode0in code0b code0 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncode0tp t0 code0b vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncode0tn t0 code0b vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncode0cp t0b t0 vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncode0cn t0b t0 vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncode1ip code1b code1 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncode1in code1b code1 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncode1tp t1 code1b vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncode1tn t1 code1b vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncode1cp t1b t1 vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncode1cn t1b t1 vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncode2ip code2b code2 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncode2in code2b code2 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncode2tp t2 code2b vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncode2tn t2 code2b vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncode2cp t2b t2 vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncode2cn t2b t2 vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncode3ip code3b code3 vdd vdd pmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncode3in code3b code3 vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncode3tp t3 code3b vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncode3tn t3 code3b vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncode3cp t3b t3 vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncode3cn t3b t3 vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}

* Even taps, first mux level on t0
* Pair k passes tap 2k when t0 is low and tap 2k+2 when it is high
* 4 fins: full swing at 8 GHz at ss with wire 2
Ne0s0apa e0s0a_up tb0 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s0ape e0_0 t0 e0s0a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s0ane e0_0 t0b e0s0a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s0ana e0s0a_dn tb0 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s0bpa e0s0b_up tb2 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s0bpe e0_0 t0b e0s0b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s0bne e0_0 t0 e0s0b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s0bna e0s0b_dn tb2 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s1apa e0s1a_up tb2 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s1ape e0_1 t0 e0s1a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s1ane e0_1 t0b e0s1a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s1ana e0s1a_dn tb2 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s1bpa e0s1b_up tb4 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s1bpe e0_1 t0b e0s1b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s1bne e0_1 t0 e0s1b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s1bna e0s1b_dn tb4 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s2apa e0s2a_up tb4 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s2ape e0_2 t0 e0s2a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s2ane e0_2 t0b e0s2a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s2ana e0s2a_dn tb4 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s2bpa e0s2b_up tb6 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s2bpe e0_2 t0b e0s2b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s2bne e0_2 t0 e0s2b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s2bna e0s2b_dn tb6 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s3apa e0s3a_up tb6 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s3ape e0_3 t0 e0s3a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s3ane e0_3 t0b e0s3a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s3ana e0s3a_dn tb6 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s3bpa e0s3b_up tb8 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s3bpe e0_3 t0b e0s3b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s3bne e0_3 t0 e0s3b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s3bna e0s3b_dn tb8 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s4apa e0s4a_up tb8 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s4ape e0_4 t0 e0s4a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s4ane e0_4 t0b e0s4a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s4ana e0s4a_dn tb8 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s4bpa e0s4b_up tb10 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s4bpe e0_4 t0b e0s4b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s4bne e0_4 t0 e0s4b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s4bna e0s4b_dn tb10 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s5apa e0s5a_up tb10 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s5ape e0_5 t0 e0s5a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s5ane e0_5 t0b e0s5a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s5ana e0s5a_dn tb10 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s5bpa e0s5b_up tb12 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s5bpe e0_5 t0b e0s5b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s5bne e0_5 t0 e0s5b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s5bna e0s5b_dn tb12 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s6apa e0s6a_up tb12 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s6ape e0_6 t0 e0s6a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s6ane e0_6 t0b e0s6a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s6ana e0s6a_dn tb12 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s6bpa e0s6b_up tb14 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s6bpe e0_6 t0b e0s6b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s6bne e0_6 t0 e0s6b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s6bna e0s6b_dn tb14 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s7apa e0s7a_up tb14 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s7ape e0_7 t0 e0s7a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s7ane e0_7 t0b e0s7a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s7ana e0s7a_dn tb14 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s7bpa e0s7b_up tb16 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s7bpe e0_7 t0b e0s7b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s7bne e0_7 t0 e0s7b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne0s7bna e0s7b_dn tb16 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* Odd taps, matching first level
* Both inputs take the same tap, so the odd path has the even path's stage and load
* 4 fins: as the even level
No0s0apa o0s0a_up tb1 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s0ape o0_0 t0 o0s0a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s0ane o0_0 t0b o0s0a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s0ana o0s0a_dn tb1 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s0bpa o0s0b_up tb1 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s0bpe o0_0 t0b o0s0b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s0bne o0_0 t0 o0s0b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s0bna o0s0b_dn tb1 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s1apa o0s1a_up tb3 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s1ape o0_1 t0 o0s1a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s1ane o0_1 t0b o0s1a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s1ana o0s1a_dn tb3 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s1bpa o0s1b_up tb3 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s1bpe o0_1 t0b o0s1b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s1bne o0_1 t0 o0s1b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s1bna o0s1b_dn tb3 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s2apa o0s2a_up tb5 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s2ape o0_2 t0 o0s2a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s2ane o0_2 t0b o0s2a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s2ana o0s2a_dn tb5 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s2bpa o0s2b_up tb5 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s2bpe o0_2 t0b o0s2b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s2bne o0_2 t0 o0s2b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s2bna o0s2b_dn tb5 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s3apa o0s3a_up tb7 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s3ape o0_3 t0 o0s3a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s3ane o0_3 t0b o0s3a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s3ana o0s3a_dn tb7 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s3bpa o0s3b_up tb7 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s3bpe o0_3 t0b o0s3b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s3bne o0_3 t0 o0s3b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s3bna o0s3b_dn tb7 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s4apa o0s4a_up tb9 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s4ape o0_4 t0 o0s4a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s4ane o0_4 t0b o0s4a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s4ana o0s4a_dn tb9 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s4bpa o0s4b_up tb9 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s4bpe o0_4 t0b o0s4b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s4bne o0_4 t0 o0s4b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s4bna o0s4b_dn tb9 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s5apa o0s5a_up tb11 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s5ape o0_5 t0 o0s5a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s5ane o0_5 t0b o0s5a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s5ana o0s5a_dn tb11 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s5bpa o0s5b_up tb11 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s5bpe o0_5 t0b o0s5b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s5bne o0_5 t0 o0s5b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s5bna o0s5b_dn tb11 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s6apa o0s6a_up tb13 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s6ape o0_6 t0 o0s6a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s6ane o0_6 t0b o0s6a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s6ana o0s6a_dn tb13 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s6bpa o0s6b_up tb13 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s6bpe o0_6 t0b o0s6b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s6bne o0_6 t0 o0s6b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s6bna o0s6b_dn tb13 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s7apa o0s7a_up tb15 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s7ape o0_7 t0 o0s7a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s7ane o0_7 t0b o0s7a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s7ana o0s7a_dn tb15 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s7bpa o0s7b_up tb15 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s7bpe o0_7 t0b o0s7b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s7bne o0_7 t0 o0s7b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No0s7bna o0s7b_dn tb15 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* Even tree, level 1 on t1
* 4 fins: full swing at 8 GHz at ss with wire 2
Ne1s0apa e1s0a_up e0_0 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s0ape e1_0 t1 e1s0a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s0ane e1_0 t1b e1s0a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s0ana e1s0a_dn e0_0 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s0bpa e1s0b_up e0_1 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s0bpe e1_0 t1b e1s0b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s0bne e1_0 t1 e1s0b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s0bna e1s0b_dn e0_1 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s1apa e1s1a_up e0_2 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s1ape e1_1 t1 e1s1a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s1ane e1_1 t1b e1s1a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s1ana e1s1a_dn e0_2 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s1bpa e1s1b_up e0_3 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s1bpe e1_1 t1b e1s1b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s1bne e1_1 t1 e1s1b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s1bna e1s1b_dn e0_3 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s2apa e1s2a_up e0_4 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s2ape e1_2 t1 e1s2a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s2ane e1_2 t1b e1s2a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s2ana e1s2a_dn e0_4 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s2bpa e1s2b_up e0_5 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s2bpe e1_2 t1b e1s2b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s2bne e1_2 t1 e1s2b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s2bna e1s2b_dn e0_5 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s3apa e1s3a_up e0_6 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s3ape e1_3 t1 e1s3a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s3ane e1_3 t1b e1s3a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s3ana e1s3a_dn e0_6 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s3bpa e1s3b_up e0_7 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s3bpe e1_3 t1b e1s3b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s3bne e1_3 t1 e1s3b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne1s3bna e1s3b_dn e0_7 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* Even tree, level 2 on t2
* 4 fins: full swing at 8 GHz at ss with wire 2
Ne2s0apa e2s0a_up e1_0 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne2s0ape e2_0 t2 e2s0a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne2s0ane e2_0 t2b e2s0a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne2s0ana e2s0a_dn e1_0 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne2s0bpa e2s0b_up e1_1 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne2s0bpe e2_0 t2b e2s0b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne2s0bne e2_0 t2 e2s0b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne2s0bna e2s0b_dn e1_1 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne2s1apa e2s1a_up e1_2 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne2s1ape e2_1 t2 e2s1a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne2s1ane e2_1 t2b e2s1a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne2s1ana e2s1a_dn e1_2 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne2s1bpa e2s1b_up e1_3 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne2s1bpe e2_1 t2b e2s1b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne2s1bne e2_1 t2 e2s1b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ne2s1bna e2s1b_dn e1_3 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* Even tree, level 3 on t3
* 6 fins: drives the 6-fin output driver
Ne3s0apa e3s0a_up e2_0 vdd vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Ne3s0ape e3_0 t3 e3s0a_up vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Ne3s0ane e3_0 t3b e3s0a_dn vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Ne3s0ana e3s0a_dn e2_0 vss vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Ne3s0bpa e3s0b_up e2_1 vdd vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Ne3s0bpe e3_0 t3b e3s0b_up vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Ne3s0bne e3_0 t3 e3s0b_dn vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Ne3s0bna e3s0b_dn e2_1 vss vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}

* Odd tree, level 1 on t1
* 4 fins: full swing at 8 GHz at ss with wire 2
No1s0apa o1s0a_up o0_0 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s0ape o1_0 t1 o1s0a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s0ane o1_0 t1b o1s0a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s0ana o1s0a_dn o0_0 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s0bpa o1s0b_up o0_1 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s0bpe o1_0 t1b o1s0b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s0bne o1_0 t1 o1s0b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s0bna o1s0b_dn o0_1 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s1apa o1s1a_up o0_2 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s1ape o1_1 t1 o1s1a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s1ane o1_1 t1b o1s1a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s1ana o1s1a_dn o0_2 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s1bpa o1s1b_up o0_3 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s1bpe o1_1 t1b o1s1b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s1bne o1_1 t1 o1s1b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s1bna o1s1b_dn o0_3 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s2apa o1s2a_up o0_4 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s2ape o1_2 t1 o1s2a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s2ane o1_2 t1b o1s2a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s2ana o1s2a_dn o0_4 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s2bpa o1s2b_up o0_5 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s2bpe o1_2 t1b o1s2b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s2bne o1_2 t1 o1s2b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s2bna o1s2b_dn o0_5 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s3apa o1s3a_up o0_6 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s3ape o1_3 t1 o1s3a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s3ane o1_3 t1b o1s3a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s3ana o1s3a_dn o0_6 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s3bpa o1s3b_up o0_7 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s3bpe o1_3 t1b o1s3b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s3bne o1_3 t1 o1s3b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No1s3bna o1s3b_dn o0_7 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* Odd tree, level 2 on t2
* 4 fins: full swing at 8 GHz at ss with wire 2
No2s0apa o2s0a_up o1_0 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No2s0ape o2_0 t2 o2s0a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No2s0ane o2_0 t2b o2s0a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No2s0ana o2s0a_dn o1_0 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No2s0bpa o2s0b_up o1_1 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No2s0bpe o2_0 t2b o2s0b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No2s0bne o2_0 t2 o2s0b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No2s0bna o2s0b_dn o1_1 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No2s1apa o2s1a_up o1_2 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No2s1ape o2_1 t2 o2s1a_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No2s1ane o2_1 t2b o2s1a_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No2s1ana o2s1a_dn o1_2 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No2s1bpa o2s1b_up o1_3 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No2s1bpe o2_1 t2b o2s1b_up vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No2s1bne o2_1 t2 o2s1b_dn vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
No2s1bna o2s1b_dn o1_3 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* Odd tree, level 3 on t3
* 6 fins: drives the 6-fin output driver
No3s0apa o3s0a_up o2_0 vdd vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
No3s0ape o3_0 t3 o3s0a_up vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
No3s0ane o3_0 t3b o3s0a_dn vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
No3s0ana o3s0a_dn o2_0 vss vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
No3s0bpa o3s0b_up o2_1 vdd vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
No3s0bpe o3_0 t3b o3s0b_up vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
No3s0bne o3_0 t3 o3s0b_dn vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
No3s0bna o3s0b_dn o2_1 vss vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}

* Output drivers
* 6 fins: drives 16+16 fins of interpolator units
Nevendrvp out_even e3_0 vdd vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Nevendrvn out_even e3_0 vss vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Nodddrvp out_odd o3_0 vdd vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Nodddrvn out_odd o3_0 vss vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}

* Wire load
Cw_inb inb vss {0.15f*wire*cscale}
Cw_tap0 tap0 vss {0.15f*wire*cscale}
Cw_mid1 mid1 vss {0.15f*wire*cscale}
Cw_tap1 tap1 vss {0.15f*wire*cscale}
Cw_mid2 mid2 vss {0.15f*wire*cscale}
Cw_tap2 tap2 vss {0.15f*wire*cscale}
Cw_mid3 mid3 vss {0.15f*wire*cscale}
Cw_tap3 tap3 vss {0.15f*wire*cscale}
Cw_mid4 mid4 vss {0.15f*wire*cscale}
Cw_tap4 tap4 vss {0.15f*wire*cscale}
Cw_mid5 mid5 vss {0.15f*wire*cscale}
Cw_tap5 tap5 vss {0.15f*wire*cscale}
Cw_mid6 mid6 vss {0.15f*wire*cscale}
Cw_tap6 tap6 vss {0.15f*wire*cscale}
Cw_mid7 mid7 vss {0.15f*wire*cscale}
Cw_tap7 tap7 vss {0.15f*wire*cscale}
Cw_mid8 mid8 vss {0.15f*wire*cscale}
Cw_tap8 tap8 vss {0.15f*wire*cscale}
Cw_mid9 mid9 vss {0.15f*wire*cscale}
Cw_tap9 tap9 vss {0.15f*wire*cscale}
Cw_mid10 mid10 vss {0.15f*wire*cscale}
Cw_tap10 tap10 vss {0.15f*wire*cscale}
Cw_mid11 mid11 vss {0.15f*wire*cscale}
Cw_tap11 tap11 vss {0.15f*wire*cscale}
Cw_mid12 mid12 vss {0.15f*wire*cscale}
Cw_tap12 tap12 vss {0.15f*wire*cscale}
Cw_mid13 mid13 vss {0.15f*wire*cscale}
Cw_tap13 tap13 vss {0.15f*wire*cscale}
Cw_mid14 mid14 vss {0.15f*wire*cscale}
Cw_tap14 tap14 vss {0.15f*wire*cscale}
Cw_mid15 mid15 vss {0.15f*wire*cscale}
Cw_tap15 tap15 vss {0.15f*wire*cscale}
Cw_mid16 mid16 vss {0.15f*wire*cscale}
Cw_tap16 tap16 vss {0.15f*wire*cscale}
Cw_tb0 tb0 vss {0.15f*wire*cscale}
Cw_tb1 tb1 vss {0.15f*wire*cscale}
Cw_tb2 tb2 vss {0.15f*wire*cscale}
Cw_tb3 tb3 vss {0.15f*wire*cscale}
Cw_tb4 tb4 vss {0.15f*wire*cscale}
Cw_tb5 tb5 vss {0.15f*wire*cscale}
Cw_tb6 tb6 vss {0.15f*wire*cscale}
Cw_tb7 tb7 vss {0.15f*wire*cscale}
Cw_tb8 tb8 vss {0.15f*wire*cscale}
Cw_tb9 tb9 vss {0.15f*wire*cscale}
Cw_tb10 tb10 vss {0.15f*wire*cscale}
Cw_tb11 tb11 vss {0.15f*wire*cscale}
Cw_tb12 tb12 vss {0.15f*wire*cscale}
Cw_tb13 tb13 vss {0.15f*wire*cscale}
Cw_tb14 tb14 vss {0.15f*wire*cscale}
Cw_tb15 tb15 vss {0.15f*wire*cscale}
Cw_tb16 tb16 vss {0.15f*wire*cscale}
Cw_dummy0 dummy0 vss {0.15f*wire*cscale}
Cw_dummy16 dummy16 vss {0.15f*wire*cscale}
Cw_dummynext dummynext vss {0.15f*wire*cscale}
Cw_code0b code0b vss {0.15f*wire*cscale}
Cw_t0 t0 vss {0.15f*wire*cscale}
Cw_t0b t0b vss {0.15f*wire*cscale}
Cw_code1b code1b vss {0.15f*wire*cscale}
Cw_t1 t1 vss {0.15f*wire*cscale}
Cw_t1b t1b vss {0.15f*wire*cscale}
Cw_code2b code2b vss {0.15f*wire*cscale}
Cw_t2 t2 vss {0.15f*wire*cscale}
Cw_t2b t2b vss {0.15f*wire*cscale}
Cw_code3b code3b vss {0.15f*wire*cscale}
Cw_t3 t3 vss {0.15f*wire*cscale}
Cw_t3b t3b vss {0.15f*wire*cscale}
Cw_e0s0a_up e0s0a_up vss {0.15f*wire*cscale}
Cw_e0s0a_dn e0s0a_dn vss {0.15f*wire*cscale}
Cw_e0_0 e0_0 vss {0.15f*wire*cscale}
Cw_e0s0b_up e0s0b_up vss {0.15f*wire*cscale}
Cw_e0s0b_dn e0s0b_dn vss {0.15f*wire*cscale}
Cw_e0s1a_up e0s1a_up vss {0.15f*wire*cscale}
Cw_e0s1a_dn e0s1a_dn vss {0.15f*wire*cscale}
Cw_e0_1 e0_1 vss {0.15f*wire*cscale}
Cw_e0s1b_up e0s1b_up vss {0.15f*wire*cscale}
Cw_e0s1b_dn e0s1b_dn vss {0.15f*wire*cscale}
Cw_e0s2a_up e0s2a_up vss {0.15f*wire*cscale}
Cw_e0s2a_dn e0s2a_dn vss {0.15f*wire*cscale}
Cw_e0_2 e0_2 vss {0.15f*wire*cscale}
Cw_e0s2b_up e0s2b_up vss {0.15f*wire*cscale}
Cw_e0s2b_dn e0s2b_dn vss {0.15f*wire*cscale}
Cw_e0s3a_up e0s3a_up vss {0.15f*wire*cscale}
Cw_e0s3a_dn e0s3a_dn vss {0.15f*wire*cscale}
Cw_e0_3 e0_3 vss {0.15f*wire*cscale}
Cw_e0s3b_up e0s3b_up vss {0.15f*wire*cscale}
Cw_e0s3b_dn e0s3b_dn vss {0.15f*wire*cscale}
Cw_e0s4a_up e0s4a_up vss {0.15f*wire*cscale}
Cw_e0s4a_dn e0s4a_dn vss {0.15f*wire*cscale}
Cw_e0_4 e0_4 vss {0.15f*wire*cscale}
Cw_e0s4b_up e0s4b_up vss {0.15f*wire*cscale}
Cw_e0s4b_dn e0s4b_dn vss {0.15f*wire*cscale}
Cw_e0s5a_up e0s5a_up vss {0.15f*wire*cscale}
Cw_e0s5a_dn e0s5a_dn vss {0.15f*wire*cscale}
Cw_e0_5 e0_5 vss {0.15f*wire*cscale}
Cw_e0s5b_up e0s5b_up vss {0.15f*wire*cscale}
Cw_e0s5b_dn e0s5b_dn vss {0.15f*wire*cscale}
Cw_e0s6a_up e0s6a_up vss {0.15f*wire*cscale}
Cw_e0s6a_dn e0s6a_dn vss {0.15f*wire*cscale}
Cw_e0_6 e0_6 vss {0.15f*wire*cscale}
Cw_e0s6b_up e0s6b_up vss {0.15f*wire*cscale}
Cw_e0s6b_dn e0s6b_dn vss {0.15f*wire*cscale}
Cw_e0s7a_up e0s7a_up vss {0.15f*wire*cscale}
Cw_e0s7a_dn e0s7a_dn vss {0.15f*wire*cscale}
Cw_e0_7 e0_7 vss {0.15f*wire*cscale}
Cw_e0s7b_up e0s7b_up vss {0.15f*wire*cscale}
Cw_e0s7b_dn e0s7b_dn vss {0.15f*wire*cscale}
Cw_o0s0a_up o0s0a_up vss {0.15f*wire*cscale}
Cw_o0s0a_dn o0s0a_dn vss {0.15f*wire*cscale}
Cw_o0_0 o0_0 vss {0.15f*wire*cscale}
Cw_o0s0b_up o0s0b_up vss {0.15f*wire*cscale}
Cw_o0s0b_dn o0s0b_dn vss {0.15f*wire*cscale}
Cw_o0s1a_up o0s1a_up vss {0.15f*wire*cscale}
Cw_o0s1a_dn o0s1a_dn vss {0.15f*wire*cscale}
Cw_o0_1 o0_1 vss {0.15f*wire*cscale}
Cw_o0s1b_up o0s1b_up vss {0.15f*wire*cscale}
Cw_o0s1b_dn o0s1b_dn vss {0.15f*wire*cscale}
Cw_o0s2a_up o0s2a_up vss {0.15f*wire*cscale}
Cw_o0s2a_dn o0s2a_dn vss {0.15f*wire*cscale}
Cw_o0_2 o0_2 vss {0.15f*wire*cscale}
Cw_o0s2b_up o0s2b_up vss {0.15f*wire*cscale}
Cw_o0s2b_dn o0s2b_dn vss {0.15f*wire*cscale}
Cw_o0s3a_up o0s3a_up vss {0.15f*wire*cscale}
Cw_o0s3a_dn o0s3a_dn vss {0.15f*wire*cscale}
Cw_o0_3 o0_3 vss {0.15f*wire*cscale}
Cw_o0s3b_up o0s3b_up vss {0.15f*wire*cscale}
Cw_o0s3b_dn o0s3b_dn vss {0.15f*wire*cscale}
Cw_o0s4a_up o0s4a_up vss {0.15f*wire*cscale}
Cw_o0s4a_dn o0s4a_dn vss {0.15f*wire*cscale}
Cw_o0_4 o0_4 vss {0.15f*wire*cscale}
Cw_o0s4b_up o0s4b_up vss {0.15f*wire*cscale}
Cw_o0s4b_dn o0s4b_dn vss {0.15f*wire*cscale}
Cw_o0s5a_up o0s5a_up vss {0.15f*wire*cscale}
Cw_o0s5a_dn o0s5a_dn vss {0.15f*wire*cscale}
Cw_o0_5 o0_5 vss {0.15f*wire*cscale}
Cw_o0s5b_up o0s5b_up vss {0.15f*wire*cscale}
Cw_o0s5b_dn o0s5b_dn vss {0.15f*wire*cscale}
Cw_o0s6a_up o0s6a_up vss {0.15f*wire*cscale}
Cw_o0s6a_dn o0s6a_dn vss {0.15f*wire*cscale}
Cw_o0_6 o0_6 vss {0.15f*wire*cscale}
Cw_o0s6b_up o0s6b_up vss {0.15f*wire*cscale}
Cw_o0s6b_dn o0s6b_dn vss {0.15f*wire*cscale}
Cw_o0s7a_up o0s7a_up vss {0.15f*wire*cscale}
Cw_o0s7a_dn o0s7a_dn vss {0.15f*wire*cscale}
Cw_o0_7 o0_7 vss {0.15f*wire*cscale}
Cw_o0s7b_up o0s7b_up vss {0.15f*wire*cscale}
Cw_o0s7b_dn o0s7b_dn vss {0.15f*wire*cscale}
Cw_e1s0a_up e1s0a_up vss {0.15f*wire*cscale}
Cw_e1s0a_dn e1s0a_dn vss {0.15f*wire*cscale}
Cw_e1_0 e1_0 vss {0.15f*wire*cscale}
Cw_e1s0b_up e1s0b_up vss {0.15f*wire*cscale}
Cw_e1s0b_dn e1s0b_dn vss {0.15f*wire*cscale}
Cw_e1s1a_up e1s1a_up vss {0.15f*wire*cscale}
Cw_e1s1a_dn e1s1a_dn vss {0.15f*wire*cscale}
Cw_e1_1 e1_1 vss {0.15f*wire*cscale}
Cw_e1s1b_up e1s1b_up vss {0.15f*wire*cscale}
Cw_e1s1b_dn e1s1b_dn vss {0.15f*wire*cscale}
Cw_e1s2a_up e1s2a_up vss {0.15f*wire*cscale}
Cw_e1s2a_dn e1s2a_dn vss {0.15f*wire*cscale}
Cw_e1_2 e1_2 vss {0.15f*wire*cscale}
Cw_e1s2b_up e1s2b_up vss {0.15f*wire*cscale}
Cw_e1s2b_dn e1s2b_dn vss {0.15f*wire*cscale}
Cw_e1s3a_up e1s3a_up vss {0.15f*wire*cscale}
Cw_e1s3a_dn e1s3a_dn vss {0.15f*wire*cscale}
Cw_e1_3 e1_3 vss {0.15f*wire*cscale}
Cw_e1s3b_up e1s3b_up vss {0.15f*wire*cscale}
Cw_e1s3b_dn e1s3b_dn vss {0.15f*wire*cscale}
Cw_e2s0a_up e2s0a_up vss {0.15f*wire*cscale}
Cw_e2s0a_dn e2s0a_dn vss {0.15f*wire*cscale}
Cw_e2_0 e2_0 vss {0.15f*wire*cscale}
Cw_e2s0b_up e2s0b_up vss {0.15f*wire*cscale}
Cw_e2s0b_dn e2s0b_dn vss {0.15f*wire*cscale}
Cw_e2s1a_up e2s1a_up vss {0.15f*wire*cscale}
Cw_e2s1a_dn e2s1a_dn vss {0.15f*wire*cscale}
Cw_e2_1 e2_1 vss {0.15f*wire*cscale}
Cw_e2s1b_up e2s1b_up vss {0.15f*wire*cscale}
Cw_e2s1b_dn e2s1b_dn vss {0.15f*wire*cscale}
Cw_e3s0a_up e3s0a_up vss {0.15f*wire*cscale}
Cw_e3s0a_dn e3s0a_dn vss {0.15f*wire*cscale}
Cw_e3_0 e3_0 vss {0.15f*wire*cscale}
Cw_e3s0b_up e3s0b_up vss {0.15f*wire*cscale}
Cw_e3s0b_dn e3s0b_dn vss {0.15f*wire*cscale}
Cw_o1s0a_up o1s0a_up vss {0.15f*wire*cscale}
Cw_o1s0a_dn o1s0a_dn vss {0.15f*wire*cscale}
Cw_o1_0 o1_0 vss {0.15f*wire*cscale}
Cw_o1s0b_up o1s0b_up vss {0.15f*wire*cscale}
Cw_o1s0b_dn o1s0b_dn vss {0.15f*wire*cscale}
Cw_o1s1a_up o1s1a_up vss {0.15f*wire*cscale}
Cw_o1s1a_dn o1s1a_dn vss {0.15f*wire*cscale}
Cw_o1_1 o1_1 vss {0.15f*wire*cscale}
Cw_o1s1b_up o1s1b_up vss {0.15f*wire*cscale}
Cw_o1s1b_dn o1s1b_dn vss {0.15f*wire*cscale}
Cw_o1s2a_up o1s2a_up vss {0.15f*wire*cscale}
Cw_o1s2a_dn o1s2a_dn vss {0.15f*wire*cscale}
Cw_o1_2 o1_2 vss {0.15f*wire*cscale}
Cw_o1s2b_up o1s2b_up vss {0.15f*wire*cscale}
Cw_o1s2b_dn o1s2b_dn vss {0.15f*wire*cscale}
Cw_o1s3a_up o1s3a_up vss {0.15f*wire*cscale}
Cw_o1s3a_dn o1s3a_dn vss {0.15f*wire*cscale}
Cw_o1_3 o1_3 vss {0.15f*wire*cscale}
Cw_o1s3b_up o1s3b_up vss {0.15f*wire*cscale}
Cw_o1s3b_dn o1s3b_dn vss {0.15f*wire*cscale}
Cw_o2s0a_up o2s0a_up vss {0.15f*wire*cscale}
Cw_o2s0a_dn o2s0a_dn vss {0.15f*wire*cscale}
Cw_o2_0 o2_0 vss {0.15f*wire*cscale}
Cw_o2s0b_up o2s0b_up vss {0.15f*wire*cscale}
Cw_o2s0b_dn o2s0b_dn vss {0.15f*wire*cscale}
Cw_o2s1a_up o2s1a_up vss {0.15f*wire*cscale}
Cw_o2s1a_dn o2s1a_dn vss {0.15f*wire*cscale}
Cw_o2_1 o2_1 vss {0.15f*wire*cscale}
Cw_o2s1b_up o2s1b_up vss {0.15f*wire*cscale}
Cw_o2s1b_dn o2s1b_dn vss {0.15f*wire*cscale}
Cw_o3s0a_up o3s0a_up vss {0.15f*wire*cscale}
Cw_o3s0a_dn o3s0a_dn vss {0.15f*wire*cscale}
Cw_o3_0 o3_0 vss {0.15f*wire*cscale}
Cw_o3s0b_up o3s0b_up vss {0.15f*wire*cscale}
Cw_o3s0b_dn o3s0b_dn vss {0.15f*wire*cscale}
Cw_out_even out_even vss {0.15f*wire*cscale}
Cw_out_odd out_odd vss {0.15f*wire*cscale}
.ends dqs_delay
