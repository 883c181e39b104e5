* DRAM-side N-over-N driver
.subckt dram_tx in oe pad vddq vdd vss

* Enable inverter
Noep oeb oe vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Noen oeb oe vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Data split
* The pass gate matches the inverter delay of the other leg, to keep the two legs in step.
Ntgn ind vdd in vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntgp ind vss in vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ninp inb in vdd vdd pmos_lvt l=20n nfin=5 asej={aj(5)} adej={aj(5)} psej={pj(5)} pdej={pj(5)}
Ninn inb in vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* Pull-up gate NAND
Nupa upb ind vdd vdd pmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Nupb upb oe vdd vdd pmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Nupc upb ind upx vss nmos_lvt l=20n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)}
Nupd upx oe vss vss nmos_lvt l=20n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)}

* Pull-down gate NAND
Ndna dnb inb vdd vdd pmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Ndnb dnb oe vdd vdd pmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Ndnc dnb inb dnx vss nmos_lvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ndnd dnx oe vss vss nmos_lvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}

* Output predrivers
Nupp upg upb vdd vdd pmos_lvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)} $ 32 fins: the follower turns on late, so its gate rises first
Nupn upg upb vss vss nmos_lvt l=20n nfin=20 asej={aj(20)} adej={aj(20)} psej={pj(20)} pdej={pj(20)} $ 20 fins: turns the wider pull-up off in step with the pull-down
Ndnp dng dnb vdd vdd pmos_lvt l=20n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)} $ 12 fins: falling pad edge within 2 ps of the rising one
Ndnn dng dnb vss vss nmos_lvt l=20n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)}

* Pull-up, 476 fins: 38.4 ohm from vddq with the near pad at 260 mV, so the far pad reaches 250 mV
Npu1 vddq upg pad vss nmos_lvt l=20n nfin=119 asej={aj(119)} adej={aj(119)} psej={pj(119)} pdej={pj(119)}
Npu2 vddq upg pad vss nmos_lvt l=20n nfin=119 asej={aj(119)} adej={aj(119)} psej={pj(119)} pdej={pj(119)}
Npu3 vddq upg pad vss nmos_lvt l=20n nfin=119 asej={aj(119)} adej={aj(119)} psej={pj(119)} pdej={pj(119)}
Npu4 vddq upg pad vss nmos_lvt l=20n nfin=119 asej={aj(119)} adej={aj(119)} psej={pj(119)} pdej={pj(119)}

* Pull-down, 150 fins: 40 ohm with the pad at 125 mV
Npd1 pad dng vss vss nmos_lvt l=20n nfin=50 asej={aj(50)} adej={aj(50)} psej={pj(50)} pdej={pj(50)}
Npd2 pad dng vss vss nmos_lvt l=20n nfin=50 asej={aj(50)} adej={aj(50)} psej={pj(50)} pdej={pj(50)}
Npd3 pad dng vss vss nmos_lvt l=20n nfin=50 asej={aj(50)} adej={aj(50)} psej={pj(50)} pdej={pj(50)}

* Wire load
Cw_oeb oeb vss {0.15f*wire*cscale}
Cw_ind ind vss {0.15f*wire*cscale}
Cw_inb inb vss {0.15f*wire*cscale}
Cw_upb upb vss {0.15f*wire*cscale}
Cw_upx upx vss {0.15f*wire*cscale}
Cw_dnb dnb vss {0.15f*wire*cscale}
Cw_dnx dnx vss {0.15f*wire*cscale}
Cw_upg upg vss {0.15f*wire*cscale}
Cw_dng dng vss {0.15f*wire*cscale}
Cw_pad pad vss {0.15f*wire*cscale}
.ends dram_tx
