* Strobe divider and word strobe

* Phase driver, true, for a phase that clocks one flop in each demux
* Each phase drives 300 um of M6 route to the eight demuxes, about 230 fF at ss with doubled
* wire, so the driver tapers up by about four a stage behind the small first stage.
.subckt phase_buffer in out vdd vss
N1p mid in vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ 4 fins: the slave node it hangs on stays inside its loop time
N1n mid in vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
N2p taper1 mid vdd vdd pmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ 16 fins: fan-out of 4
N2n taper1 mid vss vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)}
N3p taper2 taper1 vdd vdd pmos_slvt l=20n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)} $ 64 fins: fan-out of 4
N3n taper2 taper1 vss vss nmos_slvt l=20n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)}
N4p out taper2 vdd vdd pmos_slvt l=20n nfin=192 asej={aj(192)} adej={aj(192)} psej={pj(192)} pdej={pj(192)} $ 192 fins: the phase route, whose wire then sets the edge at the far demux, about 68 ps at ss_hot with doubled wire
N4n out taper2 vss vss nmos_slvt l=20n nfin=192 asej={aj(192)} adej={aj(192)} psej={pj(192)} pdej={pj(192)}
Cw_mid mid vss {0.15f*wire*cscale}
Cw_taper1 taper1 vss {0.15f*wire*cscale}
Cw_taper2 taper2 vss {0.15f*wire*cscale}
.ends phase_buffer

* Phase driver, true, for c4_3 and c4_2, which clock two flops in each demux
.subckt phase_buffer_wide in out vdd vss
N1p mid in vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ 4 fins: as phase_buffer
N1n mid in vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
N2p taper1 mid vdd vdd pmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ 16 fins: fan-out of 4
N2n taper1 mid vss vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)}
N3p taper2 taper1 vdd vdd pmos_slvt l=20n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)} $ 64 fins: fan-out of 4
N3n taper2 taper1 vss vss nmos_slvt l=20n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)}
N4p out taper2 vdd vdd pmos_slvt l=20n nfin=192 asej={aj(192)} adej={aj(192)} psej={pj(192)} pdej={pj(192)} $ 192 fins: as phase_buffer, since the route's wire outweighs the second flop
N4n out taper2 vss vss nmos_slvt l=20n nfin=192 asej={aj(192)} adej={aj(192)} psej={pj(192)} pdej={pj(192)}
Cw_mid mid vss {0.15f*wire*cscale}
Cw_taper1 taper1 vss {0.15f*wire*cscale}
Cw_taper2 taper2 vss {0.15f*wire*cscale}
.ends phase_buffer_wide

* Phase driver, inverting, for a phase that clocks one flop in each demux
.subckt phase_inverter in out vdd vss
N1p first in vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: light on the slave node
N1n first in vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
N2p second first vdd vdd pmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)} $ 6 fins: fan-out of 3
N2n second first vss vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
N3p third second vdd vdd pmos_slvt l=20n nfin=24 asej={aj(24)} adej={aj(24)} psej={pj(24)} pdej={pj(24)} $ 24 fins: fan-out of 4
N3n third second vss vss nmos_slvt l=20n nfin=24 asej={aj(24)} adej={aj(24)} psej={pj(24)} pdej={pj(24)}
N4p fourth third vdd vdd pmos_slvt l=20n nfin=72 asej={aj(72)} adej={aj(72)} psej={pj(72)} pdej={pj(72)} $ 72 fins: fan-out of 3
N4n fourth third vss vss nmos_slvt l=20n nfin=72 asej={aj(72)} adej={aj(72)} psej={pj(72)} pdej={pj(72)}
N5p out fourth vdd vdd pmos_slvt l=20n nfin=192 asej={aj(192)} adej={aj(192)} psej={pj(192)} pdej={pj(192)} $ 192 fins: as phase_buffer
N5n out fourth vss vss nmos_slvt l=20n nfin=192 asej={aj(192)} adej={aj(192)} psej={pj(192)} pdej={pj(192)}
Cw_first first vss {0.15f*wire*cscale}
Cw_second second vss {0.15f*wire*cscale}
Cw_third third vss {0.15f*wire*cscale}
Cw_fourth fourth vss {0.15f*wire*cscale}
.ends phase_inverter

.subckt clk_div clk open gate_en rst c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 wstb fw close vdd vss

* Inverted clock, also the falling-edge clock of the /4 counter
Nckfp ckf clk vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ 3 fins: the toggle and counter flops, small on the clk_r pin
Nckfn ckf clk vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}

* Hold latch, set by rst or a low gate_en and cleared by open
* The set input is a level, so the divider stays frozen from the falling gate_en until
* the next open pulse, and no reset pulse is needed between bursts.
Nrstbp rstb rst vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: slow control path
Nrstbn rstb rst vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nhsetpa hold_set gate_en vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: one gate on gate_en
Nhsetpb hold_set rstb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nhsetna hold_set gate_en hset_m vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nhsetnb hset_m rstb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npwrqpa pwrq_m open vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npwrqpb hold holdb pwrq_m vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npwrqna hold open vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npwrqnb hold holdb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npwrbpa pwrb_m hold_set vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npwrbpb holdb hold pwrb_m vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npwrbna holdb hold_set vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npwrbnb holdb hold vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* Counter reset while open, stopped or held
Nfrzpa frz_m1 open vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: drives eleven reset gates
Nfrzpb frz_m2 stop frz_m1 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nfrzpc runn hold frz_m2 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nfrzna runn open vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nfrznb runn stop vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nfrznc runn hold vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nfrzbp clear runn vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nfrzbn clear runn vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Toggle flop on rising clk, 4 GHz
* The toggle flop takes clk and ckf straight, without its own clock inverter, because
* the 125 ps loop does not close at ss_hot with two more stages in it.
Ntogtmn tog_m ckf halfb vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: 125 ps loop at ss_hot
Ntogtmp tog_m clk halfb vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ntoggmpa tog_mb tog_m vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ntoggmpb tog_mb runn vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ntoggmna tog_mb tog_m toggm_m vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ntoggmnb toggm_m runn vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ntogfmp1 togfm_pm tog_mb vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ntogfmp2 tog_m ckf togfm_pm vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ntogfmn2 tog_m clk togfm_nm vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ntogfmn1 togfm_nm tog_mb vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ntogtsn tog_s clk tog_mb vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ntogtsp tog_s ckf tog_mb vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ntoggspa toggs_m tog_s vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntoggspb half clear toggs_m vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ntoggsna half tog_s vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ntoggsnb half clear vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ntogfsp1 togfs_pm half vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ntogfsp2 tog_s clk togfs_pm vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ntogfsn2 tog_s ckf togfs_nm vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ntogfsn1 togfs_nm half vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nhalfbp halfb half vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nhalfbn halfb half vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Johnson counter on falling clk, quadrature 2 GHz phases
* b takes quarter_a straight and a takes quarter_b through one inverter, so the phase
* drivers and the word counter hang nowhere on the loop but the slave nodes.
Njcackp jca_ckb ckf vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: the loop closes in 125 ps at ss_hot with doubled wire, where 1 fin gave 11 of 16 edges
Njcackn jca_ckb ckf vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcatmn jca_m jca_ckb quarter_bn vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcatmp jca_m ckf quarter_bn vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcagmpa jca_mb jca_m vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcagmpb jca_mb runn vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcagmna jca_mb jca_m jcagm_m vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcagmnb jcagm_m runn vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcafmp1 jcafm_pm jca_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Njcafmp2 jca_m jca_ckb jcafm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Njcafmn2 jca_m ckf jcafm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Njcafmn1 jcafm_nm jca_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Njcatsn jca_s ckf jca_mb vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcatsp jca_s jca_ckb jca_mb vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcagspa jcags_m jca_s vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Njcagspb quarter_a clear jcags_m vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Njcagsna quarter_a jca_s vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcagsnb quarter_a clear vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcafsp1 jcafs_pm quarter_a vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Njcafsp2 jca_s ckf jcafs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Njcafsn2 jca_s jca_ckb jcafs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Njcafsn1 jcafs_nm quarter_a vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Njcbckp jcb_ckb ckf vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcbckn jcb_ckb ckf vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcbtmn jcb_m jcb_ckb quarter_a vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcbtmp jcb_m ckf quarter_a vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcbgmpa jcb_mb jcb_m vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcbgmpb jcb_mb runn vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcbgmna jcb_mb jcb_m jcbgm_m vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcbgmnb jcbgm_m runn vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcbfmp1 jcbfm_pm jcb_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Njcbfmp2 jcb_m jcb_ckb jcbfm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Njcbfmn2 jcb_m ckf jcbfm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Njcbfmn1 jcbfm_nm jcb_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Njcbtsn jcb_s ckf jcb_mb vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcbtsp jcb_s jcb_ckb jcb_mb vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcbgspa jcbgs_m jcb_s vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Njcbgspb quarter_b clear jcbgs_m vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Njcbgsna quarter_b jcb_s vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcbgsnb quarter_b clear vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Njcbfsp1 jcbfs_pm quarter_b vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Njcbfsp2 jcb_s ckf jcbfs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Njcbfsn2 jcb_s jcb_ckb jcbfs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Njcbfsn1 jcbfs_nm quarter_b vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nqbnp quarter_bn quarter_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: input of flop a, inside the 125 ps loop
Nqbnn quarter_bn quarter_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nwckp word_clock quarter_b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: word counter, stop flop and enable latch, 20 fins
Nwckn word_clock quarter_b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Phase drivers on the slave nodes
* The phases are taken from each flop's slave node, ahead of its reset gate, because two
* stages fewer keep the c2 and c4 edges near the middle of dr and df at ss_hot with doubled
* wire. Through the gate and a third buffer stage c4_0 came 2 ps before the next dr change.
Xc2_1 tog_s c2_1 vdd vss phase_buffer
Xc2_0 tog_s c2_0 vdd vss phase_inverter
Xc4_3 jcb_s c4_3 vdd vss phase_buffer_wide
Xc4_2 jca_s c4_2 vdd vss phase_buffer_wide
Xc4_1 jcb_s c4_1 vdd vss phase_inverter
Xc4_0 jca_s c4_0 vdd vss phase_inverter

* Word counter on word_clock, a copy of c4_3, stops after the fourth word
Nwcackp wca_ckb word_clock vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: 2 GHz clock
Nwcackn wca_ckb word_clock vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcatmn wca_m wca_ckb word_bn vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcatmp wca_m word_clock word_bn vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcagmpa wca_mb wca_m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcagmpb wca_mb runn vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcagmna wca_mb wca_m wcagm_m vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcagmnb wcagm_m runn vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcafmp1 wcafm_pm wca_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcafmp2 wca_m wca_ckb wcafm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcafmn2 wca_m word_clock wcafm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcafmn1 wcafm_nm wca_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcatsn wca_s word_clock wca_mb vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcatsp wca_s wca_ckb wca_mb vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcagspa wcags_m wca_s vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nwcagspb word_a clear wcags_m vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nwcagsna word_a wca_s vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcagsnb word_a clear vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcafsp1 wcafs_pm word_a vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcafsp2 wca_s word_clock wcafs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcafsn2 wca_s wca_ckb wcafs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcafsn1 wcafs_nm word_a vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcbckp wcb_ckb word_clock vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcbckn wcb_ckb word_clock vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcbtmn wcb_m wcb_ckb word_a vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcbtmp wcb_m word_clock word_a vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcbgmpa wcb_mb wcb_m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcbgmpb wcb_mb runn vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcbgmna wcb_mb wcb_m wcbgm_m vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcbgmnb wcbgm_m runn vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcbfmp1 wcbfm_pm wcb_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcbfmp2 wcb_m wcb_ckb wcbfm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcbfmn2 wcb_m word_clock wcbfm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcbfmn1 wcbfm_nm wcb_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcbtsn wcb_s word_clock wcb_mb vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcbtsp wcb_s wcb_ckb wcb_mb vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcbgspa wcbgs_m wcb_s vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nwcbgspb word_b clear wcbgs_m vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nwcbgsna word_b wcb_s vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcbgsnb word_b clear vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcbfsp1 wcbfs_pm word_b vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcbfsp2 wcb_s word_clock wcbfs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcbfsn2 wcb_s wcb_ckb wcbfs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwcbfsn1 wcbfs_nm word_b vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwbnp word_bn word_b vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwbnn word_bn word_b vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nlastpa last_m word_a vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nlastpb last word_bn last_m vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nlastna last word_a vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nlastnb last word_bn vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* First-word flag, loaded beside q on the edge that also loads the demux output
* The word counter has already stepped when wdl10 rises, so the flag is taken from the
* state after the first word (word_a high, word_b low).
Nfwdpa fwd_b word_a vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: settles long before wdl10
Nfwdpb fwd_b word_bn vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfwdna fwd_b word_a fwd_m vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfwdnb fwd_m word_bn vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfwdip fwd fwd_b vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfwdin fwd fwd_b vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfwlckp fwl_ckb wdl10 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: the flop clock replaces the dummy load of wdl10
Nfwlckn fwl_ckb wdl10 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfwltmn fwl_m fwl_ckb fwd vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfwltmp fwl_m wdl10 fwd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfwlgmp fwl_mb fwl_m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfwlgmn fwl_mb fwl_m vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfwlfmp1 fwlfm_pm fwl_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfwlfmp2 fwl_m fwl_ckb fwlfm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfwlfmn2 fwl_m wdl10 fwlfm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfwlfmn1 fwlfm_nm fwl_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfwltsn fwl_s wdl10 fwl_mb vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfwltsp fwl_s fwl_ckb fwl_mb vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfwlgsp fw_l fwl_s vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: the flag driver and the feedback
Nfwlgsn fw_l fwl_s vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nfwlfsp1 fwlfs_pm fw_l vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfwlfsp2 fwl_s wdl10 fwlfs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfwlfsn2 fwl_s fwl_ckb fwlfs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfwlfsn1 fwlfs_nm fw_l vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* Flag driver into the route to the logic
Nfwb1p fw_b fw_l vdd vdd pmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)} $ 6 fins: fan-out of 3 on the flop output
Nfwb1n fw_b fw_l vss vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Nfwb2p fw fw_b vdd vdd pmos_lvt l=20n nfin=24 asej={aj(24)} adej={aj(24)} psej={pj(24)} pdej={pj(24)} $ 24 fins: 25 um of route and eight FIFO pins, as q
Nfwb2n fw fw_b vss vss nmos_lvt l=20n nfin=24 asej={aj(24)} adej={aj(24)} psej={pj(24)} pdej={pj(24)}

* Stop flop, cleared only by open
Nopenbp openb open vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nopenbn openb open vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nstpckp stp_ckb word_clock vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: clocked once a burst
Nstpckn stp_ckb word_clock vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nstptmn stp_m stp_ckb last vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nstptmp stp_m word_clock last vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nstpgmpa stp_mb stp_m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nstpgmpb stp_mb openb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nstpgmna stp_mb stp_m stpgm_m vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nstpgmnb stpgm_m openb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nstpfmp1 stpfm_pm stp_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nstpfmp2 stp_m stp_ckb stpfm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nstpfmn2 stp_m word_clock stpfm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nstpfmn1 stpfm_nm stp_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nstpclr stp_m open vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: clears the master directly, since the 50 ps open left it set through the feedback at ss_hot with doubled wire
Nstptsn stp_s word_clock stp_mb vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nstptsp stp_s stp_ckb stp_mb vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nstpgspa stpgs_m stp_s vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nstpgspb stop open stpgs_m vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nstpgsna stop stp_s vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nstpgsnb stop open vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nstpfsp1 stpfs_pm stop vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nstpfsp2 stp_s word_clock stpfs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nstpfsn2 stp_s stp_ckb stpfs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nstpfsn1 stpfs_nm stop vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* Close pulse on the rising stop
Nstopnp stopn stop vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nstopnn stopn stop vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ncdl1p cdl1 stop vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: close pulse width
Ncdl1n cdl1 stop vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ncdl1xp cdl1x cdl1 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ dummy gate load, tracks logic delay
Ncdl1xn cdl1x cdl1 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncdl2p cdl2 cdl1 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ncdl2n cdl2 cdl1 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ncdl2xp cdl2x cdl2 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncdl2xn cdl2x cdl2 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncdl3p cdl3 cdl2 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ncdl3n cdl3 cdl2 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ncdl3xp cdl3x cdl3 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncdl3xn cdl3x cdl3 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncdl4p cdl4 cdl3 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ncdl4n cdl4 cdl3 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ncdl4xp cdl4x cdl4 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncdl4xn cdl4x cdl4 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncdl5p cdl5 cdl4 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ncdl5n cdl5 cdl4 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ncdl5xp cdl5x cdl5 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncdl5xn cdl5x cdl5 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncdl6p cdl6 cdl5 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ncdl6n cdl6 cdl5 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ncdl6xp cdl6x cdl6 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncdl6xn cdl6x cdl6 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncdl7p cdl7 cdl6 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ncdl7n cdl7 cdl6 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ncdl7xp cdl7x cdl7 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncdl7xn cdl7x cdl7 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ncdl8p stopd cdl7 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ncdl8n stopd cdl7 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nclspa cls_m stopn vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nclspb closepre stopd cls_m vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nclsna closepre stopn vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nclsnb closepre stopd vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nclsbp closen closepre vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nclsbn closen closepre vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nclsop close closen vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 fins: gate input and wire
Nclson close closen vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Word strobe enable, set once word_clock has fallen inside a burst and cleared by hold
* A reset that comes mid-word raises c4_3. The enable drops first, so the falling gate_en
* after a short burst gives no word strobe, and wstb idles low until the next burst.
Nwenspa wens_m word_clock vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: one gate on word_clock
Nwenspb wen_set clear wens_m vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwensna wen_set word_clock vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwensnb wen_set clear vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwenbpa wenb_m wen_set vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwenbpb wen_b wen wenb_m vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwenbna wen_b wen_set vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwenbnb wen_b wen vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwenpa wen_m hold vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwenpb wen wen_b wen_m vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwenna wen hold vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwennb wen wen_b vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* Word strobe, c4_3 delayed past the demux output register
* The chain starts from the c4_3 output, the net on which every demux times its output
* register, so q and wstb share the phase driver's delay.
Nwdl1pa wdl1 c4_3 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: wstb delay
Nwdl1pb wdl1 wen vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl1na wdl1 c4_3 wdl1_m vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl1nb wdl1_m wen vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl1xp wdl1x wdl1 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ dummy gate load, tracks logic delay
Nwdl1xn wdl1x wdl1 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl2p wdl2 wdl1 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl2n wdl2 wdl1 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl2xp wdl2x wdl2 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl2xn wdl2x wdl2 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl3p wdl3 wdl2 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl3n wdl3 wdl2 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl3xp wdl3x wdl3 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl3xn wdl3x wdl3 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl4p wdl4 wdl3 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl4n wdl4 wdl3 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl4xp wdl4x wdl4 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl4xn wdl4x wdl4 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl5p wdl5 wdl4 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl5n wdl5 wdl4 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl5xp wdl5x wdl5 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl5xn wdl5x wdl5 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl6p wdl6 wdl5 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl6n wdl6 wdl5 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl6xp wdl6x wdl6 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl6xn wdl6x wdl6 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl7p wdl7 wdl6 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl7n wdl7 wdl6 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl7xp wdl7x wdl7 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl7xn wdl7x wdl7 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl8p wdl8 wdl7 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl8n wdl8 wdl7 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl8xp wdl8x wdl8 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl8xn wdl8x wdl8 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl9p wdl9 wdl8 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl9n wdl9 wdl8 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl9xp wdl9x wdl9 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl9xn wdl9x wdl9 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl10p wdl10 wdl9 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl10n wdl10 wdl9 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl11p wdl11 wdl10 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl11n wdl11 wdl10 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl11xp wdl11x wdl11 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl11xn wdl11x wdl11 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl12p wdl12 wdl11 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl12n wdl12 wdl11 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl12xp wdl12x wdl12 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl12xn wdl12x wdl12 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl13p wdl13 wdl12 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl13n wdl13 wdl12 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl13xp wdl13x wdl13 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl13xn wdl13x wdl13 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
* Two stages more for the far slice's q, which reaches the logic through 100 um of route
Nwdl14p wdl14 wdl13 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl14n wdl14 wdl13 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl14xp wdl14x wdl14 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl14xn wdl14x wdl14 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl15p wdl15 wdl14 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl15n wdl15 wdl14 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl15xp wdl15x wdl15 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl15xn wdl15x wdl15 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nwdl16p wstbpre wdl15 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nwdl16n wstbpre wdl15 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* Taper into the FIFO write clock, four stages of about 4 after the 1-fin chain
* The 524 CLK pins are about 250 fF. The last stage gives a 10 to 90 percent wstb rise of
* 20 to 38 ps over the corners (capture bench), so that every FIFO flop sees a sharp edge well
* inside its Liberty tables, and P is 4/3 of N because the rising edge is the one that clocks.
Nwsb1p wbuf1 wstbpre vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ 4 fins: first stage of the taper
Nwsb1n wbuf1 wstbpre vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nwsb2p wbuf2 wbuf1 vdd vdd pmos_lvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ 16 fins: fan-out of 4
Nwsb2n wbuf2 wbuf1 vss vss nmos_lvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)}
Nwsb3p wbuf3 wbuf2 vdd vdd pmos_lvt l=20n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)} $ 64 fins: fan-out of 4
Nwsb3n wbuf3 wbuf2 vss vss nmos_lvt l=20n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)}
Nwsop wstb wbuf3 vdd vdd pmos_lvt l=20n nfin=256 asej={aj(256)} adej={aj(256)} psej={pj(256)} pdej={pj(256)} $ 256 fins: 250 fF of FIFO clock pins
Nwson wstb wbuf3 vss vss nmos_lvt l=20n nfin=192 asej={aj(192)} adej={aj(192)} psej={pj(192)} pdej={pj(192)} $ 192 fins: 3/4 of P

* Wire load
Cw_ckf ckf vss {0.15f*wire*cscale}
Cw_pwrq_m pwrq_m vss {0.15f*wire*cscale}
Cw_pwrb_m pwrb_m vss {0.15f*wire*cscale}
Cw_hold hold vss {0.15f*wire*cscale}
Cw_holdb holdb vss {0.15f*wire*cscale}
Cw_frz_m1 frz_m1 vss {0.15f*wire*cscale}
Cw_frz_m2 frz_m2 vss {0.15f*wire*cscale}
Cw_runn runn vss {0.15f*wire*cscale}
Cw_clear clear vss {0.15f*wire*cscale}
Cw_tog_m tog_m vss {0.15f*wire*cscale}
Cw_tog_mb tog_mb vss {0.15f*wire*cscale}
Cw_tog_s tog_s vss {0.15f*wire*cscale}
Cw_toggm_m toggm_m vss {0.15f*wire*cscale}
Cw_togfm_pm togfm_pm vss {0.15f*wire*cscale}
Cw_togfm_nm togfm_nm vss {0.15f*wire*cscale}
Cw_toggs_m toggs_m vss {0.15f*wire*cscale}
Cw_togfs_pm togfs_pm vss {0.15f*wire*cscale}
Cw_togfs_nm togfs_nm vss {0.15f*wire*cscale}
Cw_half half vss {0.15f*wire*cscale}
Cw_halfb halfb vss {0.15f*wire*cscale}
Cw_jca_m jca_m vss {0.15f*wire*cscale}
Cw_jca_mb jca_mb vss {0.15f*wire*cscale}
Cw_jca_s jca_s vss {0.15f*wire*cscale}
Cw_jca_ckb jca_ckb vss {0.15f*wire*cscale}
Cw_jcagm_m jcagm_m vss {0.15f*wire*cscale}
Cw_jcafm_pm jcafm_pm vss {0.15f*wire*cscale}
Cw_jcafm_nm jcafm_nm vss {0.15f*wire*cscale}
Cw_jcags_m jcags_m vss {0.15f*wire*cscale}
Cw_jcafs_pm jcafs_pm vss {0.15f*wire*cscale}
Cw_jcafs_nm jcafs_nm vss {0.15f*wire*cscale}
Cw_jcb_m jcb_m vss {0.15f*wire*cscale}
Cw_jcb_mb jcb_mb vss {0.15f*wire*cscale}
Cw_jcb_s jcb_s vss {0.15f*wire*cscale}
Cw_jcb_ckb jcb_ckb vss {0.15f*wire*cscale}
Cw_jcbgm_m jcbgm_m vss {0.15f*wire*cscale}
Cw_jcbfm_pm jcbfm_pm vss {0.15f*wire*cscale}
Cw_jcbfm_nm jcbfm_nm vss {0.15f*wire*cscale}
Cw_jcbgs_m jcbgs_m vss {0.15f*wire*cscale}
Cw_jcbfs_pm jcbfs_pm vss {0.15f*wire*cscale}
Cw_jcbfs_nm jcbfs_nm vss {0.15f*wire*cscale}
Cw_quarter_a quarter_a vss {0.15f*wire*cscale}
Cw_quarter_b quarter_b vss {0.15f*wire*cscale}
Cw_quarter_bn quarter_bn vss {0.15f*wire*cscale}
Cw_wca_m wca_m vss {0.15f*wire*cscale}
Cw_wca_mb wca_mb vss {0.15f*wire*cscale}
Cw_wca_s wca_s vss {0.15f*wire*cscale}
Cw_wca_ckb wca_ckb vss {0.15f*wire*cscale}
Cw_wcagm_m wcagm_m vss {0.15f*wire*cscale}
Cw_wcafm_pm wcafm_pm vss {0.15f*wire*cscale}
Cw_wcafm_nm wcafm_nm vss {0.15f*wire*cscale}
Cw_wcags_m wcags_m vss {0.15f*wire*cscale}
Cw_wcafs_pm wcafs_pm vss {0.15f*wire*cscale}
Cw_wcafs_nm wcafs_nm vss {0.15f*wire*cscale}
Cw_wcb_m wcb_m vss {0.15f*wire*cscale}
Cw_wcb_mb wcb_mb vss {0.15f*wire*cscale}
Cw_wcb_s wcb_s vss {0.15f*wire*cscale}
Cw_wcb_ckb wcb_ckb vss {0.15f*wire*cscale}
Cw_wcbgm_m wcbgm_m vss {0.15f*wire*cscale}
Cw_wcbfm_pm wcbfm_pm vss {0.15f*wire*cscale}
Cw_wcbfm_nm wcbfm_nm vss {0.15f*wire*cscale}
Cw_wcbgs_m wcbgs_m vss {0.15f*wire*cscale}
Cw_wcbfs_pm wcbfs_pm vss {0.15f*wire*cscale}
Cw_wcbfs_nm wcbfs_nm vss {0.15f*wire*cscale}
Cw_last_m last_m vss {0.15f*wire*cscale}
Cw_word_a word_a vss {0.15f*wire*cscale}
Cw_word_b word_b vss {0.15f*wire*cscale}
Cw_word_bn word_bn vss {0.15f*wire*cscale}
Cw_last last vss {0.15f*wire*cscale}
Cw_stp_m stp_m vss {0.15f*wire*cscale}
Cw_stp_mb stp_mb vss {0.15f*wire*cscale}
Cw_stp_s stp_s vss {0.15f*wire*cscale}
Cw_stp_ckb stp_ckb vss {0.15f*wire*cscale}
Cw_stpgm_m stpgm_m vss {0.15f*wire*cscale}
Cw_stpfm_pm stpfm_pm vss {0.15f*wire*cscale}
Cw_stpfm_nm stpfm_nm vss {0.15f*wire*cscale}
Cw_stpgs_m stpgs_m vss {0.15f*wire*cscale}
Cw_stpfs_pm stpfs_pm vss {0.15f*wire*cscale}
Cw_stpfs_nm stpfs_nm vss {0.15f*wire*cscale}
Cw_openb openb vss {0.15f*wire*cscale}
Cw_stop stop vss {0.15f*wire*cscale}
Cw_stopn stopn vss {0.15f*wire*cscale}
Cw_stopd stopd vss {0.15f*wire*cscale}
Cw_cdl1 cdl1 vss {0.15f*wire*cscale}
Cw_cdl1x cdl1x vss {0.15f*wire*cscale}
Cw_cdl2 cdl2 vss {0.15f*wire*cscale}
Cw_cdl2x cdl2x vss {0.15f*wire*cscale}
Cw_cdl3 cdl3 vss {0.15f*wire*cscale}
Cw_cdl3x cdl3x vss {0.15f*wire*cscale}
Cw_cdl4 cdl4 vss {0.15f*wire*cscale}
Cw_cdl4x cdl4x vss {0.15f*wire*cscale}
Cw_cdl5 cdl5 vss {0.15f*wire*cscale}
Cw_cdl5x cdl5x vss {0.15f*wire*cscale}
Cw_cdl6 cdl6 vss {0.15f*wire*cscale}
Cw_cdl6x cdl6x vss {0.15f*wire*cscale}
Cw_cdl7 cdl7 vss {0.15f*wire*cscale}
Cw_cdl7x cdl7x vss {0.15f*wire*cscale}
Cw_cls_m cls_m vss {0.15f*wire*cscale}
Cw_closepre closepre vss {0.15f*wire*cscale}
Cw_closen closen vss {0.15f*wire*cscale}
Cw_close close vss {0.15f*wire*cscale}
Cw_wdl1 wdl1 vss {0.15f*wire*cscale}
Cw_wdl1x wdl1x vss {0.15f*wire*cscale}
Cw_wdl2 wdl2 vss {0.15f*wire*cscale}
Cw_wdl2x wdl2x vss {0.15f*wire*cscale}
Cw_wdl3 wdl3 vss {0.15f*wire*cscale}
Cw_wdl3x wdl3x vss {0.15f*wire*cscale}
Cw_wdl4 wdl4 vss {0.15f*wire*cscale}
Cw_wdl4x wdl4x vss {0.15f*wire*cscale}
Cw_wdl5 wdl5 vss {0.15f*wire*cscale}
Cw_wdl5x wdl5x vss {0.15f*wire*cscale}
Cw_wdl6 wdl6 vss {0.15f*wire*cscale}
Cw_wdl6x wdl6x vss {0.15f*wire*cscale}
Cw_wdl7 wdl7 vss {0.15f*wire*cscale}
Cw_wdl7x wdl7x vss {0.15f*wire*cscale}
Cw_wdl8 wdl8 vss {0.15f*wire*cscale}
Cw_wdl8x wdl8x vss {0.15f*wire*cscale}
Cw_wdl9 wdl9 vss {0.15f*wire*cscale}
Cw_wdl9x wdl9x vss {0.15f*wire*cscale}
Cw_wdl10 wdl10 vss {0.15f*wire*cscale}
Cw_wdl11 wdl11 vss {0.15f*wire*cscale}
Cw_wdl11x wdl11x vss {0.15f*wire*cscale}
Cw_wdl12 wdl12 vss {0.15f*wire*cscale}
Cw_wdl12x wdl12x vss {0.15f*wire*cscale}
Cw_wdl13 wdl13 vss {0.15f*wire*cscale}
Cw_wdl14 wdl14 vss {0.15f*wire*cscale}
Cw_wdl14x wdl14x vss {0.15f*wire*cscale}
Cw_wdl15 wdl15 vss {0.15f*wire*cscale}
Cw_wdl15x wdl15x vss {0.15f*wire*cscale}
Cw_wdl13x wdl13x vss {0.15f*wire*cscale}
Cw_wstbpre wstbpre vss {0.15f*wire*cscale}
Cw_wbuf1 wbuf1 vss {0.15f*wire*cscale}
Cw_wbuf2 wbuf2 vss {0.15f*wire*cscale}
Cw_wbuf3 wbuf3 vss {0.15f*wire*cscale}
Cw_wstb wstb vss {0.15f*wire*cscale}
Cw_rstb rstb vss {0.15f*wire*cscale}
Cw_hold_set hold_set vss {0.15f*wire*cscale}
Cw_hset_m hset_m vss {0.15f*wire*cscale}
Cw_fwd_b fwd_b vss {0.15f*wire*cscale}
Cw_fwd_m fwd_m vss {0.15f*wire*cscale}
Cw_fwd fwd vss {0.15f*wire*cscale}
Cw_fwl_ckb fwl_ckb vss {0.15f*wire*cscale}
Cw_fwl_m fwl_m vss {0.15f*wire*cscale}
Cw_fwl_mb fwl_mb vss {0.15f*wire*cscale}
Cw_fwlfm_pm fwlfm_pm vss {0.15f*wire*cscale}
Cw_fwlfm_nm fwlfm_nm vss {0.15f*wire*cscale}
Cw_fwl_s fwl_s vss {0.15f*wire*cscale}
Cw_fwlfs_pm fwlfs_pm vss {0.15f*wire*cscale}
Cw_fwlfs_nm fwlfs_nm vss {0.15f*wire*cscale}
Cw_fw_l fw_l vss {0.15f*wire*cscale}
Cw_fw_b fw_b vss {0.15f*wire*cscale}
Cw_wens_m wens_m vss {0.15f*wire*cscale}
Cw_wen_set wen_set vss {0.15f*wire*cscale}
Cw_wenb_m wenb_m vss {0.15f*wire*cscale}
Cw_wen_b wen_b vss {0.15f*wire*cscale}
Cw_wen_m wen_m vss {0.15f*wire*cscale}
Cw_wen wen vss {0.15f*wire*cscale}
Cw_wdl1_m wdl1_m vss {0.15f*wire*cscale}
Cw_word_clock word_clock vss {0.15f*wire*cscale}
Cw_c2_1 c2_1 vss {0.15f*wire*cscale}
Cw_c2_0 c2_0 vss {0.15f*wire*cscale}
Cw_c4_3 c4_3 vss {0.15f*wire*cscale}
Cw_c4_2 c4_2 vss {0.15f*wire*cscale}
Cw_c4_1 c4_1 vss {0.15f*wire*cscale}
Cw_c4_0 c4_0 vss {0.15f*wire*cscale}
.ends clk_div
