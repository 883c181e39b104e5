* DDR demux, 1:8 per DQ

* Output driver into the route to the logic
.subckt demux_q_driver in mid out vdd vss
N1p mid in vdd vdd pmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)} $ 6 fins: fan-out of 3 on the latch output
N1n mid in vss vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
N2p out mid vdd vdd pmos_lvt l=20n nfin=24 asej={aj(24)} adej={aj(24)} psej={pj(24)} pdej={pj(24)} $ 24 fins: 100 um of route to the logic and eight FIFO pins
N2n out mid vss vss nmos_lvt l=20n nfin=24 asej={aj(24)} adej={aj(24)} psej={pj(24)} pdej={pj(24)}
.ends demux_q_driver

.subckt demux dr df c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss

* Split df into even and odd cycles on the rising-edge phases
Nfeckp fe_ckb c2_1 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: sampler load stays small
Nfeckn fe_ckb c2_1 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfetmn fe_m fe_ckb df vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfetmp fe_m c2_1 df vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfegmp fe_mb fe_m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfegmn fe_mb fe_m vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfefmp1 fefm_pm fe_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfefmp2 fe_m fe_ckb fefm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfefmn2 fe_m c2_1 fefm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfefmn1 fefm_nm fe_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfetsn fe_s c2_1 fe_mb vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfetsp fe_s fe_ckb fe_mb vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfegsp fall_even fe_s vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfegsn fall_even fe_s vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfefsp1 fefs_pm fall_even vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfefsp2 fe_s c2_1 fefs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfefsn2 fe_s fe_ckb fefs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfefsn1 fefs_nm fall_even vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfockp fo_ckb c2_0 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfockn fo_ckb c2_0 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfotmn fo_m fo_ckb df vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfotmp fo_m c2_0 df vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfogmp fo_mb fo_m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfogmn fo_mb fo_m vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfofmp1 fofm_pm fo_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfofmp2 fo_m fo_ckb fofm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfofmn2 fo_m c2_0 fofm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfofmn1 fofm_nm fo_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfotsn fo_s c2_0 fo_mb vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfotsp fo_s fo_ckb fo_mb vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfogsp fall_odd fo_s vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfogsn fall_odd fo_s vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfofsp1 fofs_pm fall_odd vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfofsp2 fo_s c2_0 fofs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfofsn2 fo_s fo_ckb fofs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfofsn1 fofs_nm fall_odd vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* Park each bit of the word on its /4 phase
Nr0ckp r0_ckb c4_0 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: 500 ps to the output load
Nr0ckn r0_ckb c4_0 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr0tmn r0_m r0_ckb dr vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr0tmp r0_m c4_0 dr vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr0gmp r0_mb r0_m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr0gmn r0_mb r0_m vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr0fmp1 r0fm_pm r0_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr0fmp2 r0_m r0_ckb r0fm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr0fmn2 r0_m c4_0 r0fm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr0fmn1 r0fm_nm r0_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr0tsn r0_s c4_0 r0_mb vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr0tsp r0_s r0_ckb r0_mb vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr0gsp rise0 r0_s vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr0gsn rise0 r0_s vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr0fsp1 r0fs_pm rise0 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr0fsp2 r0_s c4_0 r0fs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr0fsn2 r0_s r0_ckb r0fs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr0fsn1 r0fs_nm rise0 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr2ckp r2_ckb c4_1 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr2ckn r2_ckb c4_1 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr2tmn r2_m r2_ckb dr vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr2tmp r2_m c4_1 dr vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr2gmp r2_mb r2_m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr2gmn r2_mb r2_m vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr2fmp1 r2fm_pm r2_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr2fmp2 r2_m r2_ckb r2fm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr2fmn2 r2_m c4_1 r2fm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr2fmn1 r2fm_nm r2_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr2tsn r2_s c4_1 r2_mb vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr2tsp r2_s r2_ckb r2_mb vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr2gsp rise1 r2_s vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr2gsn rise1 r2_s vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr2fsp1 r2fs_pm rise1 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr2fsp2 r2_s c4_1 r2fs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr2fsn2 r2_s r2_ckb r2fs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr2fsn1 r2fs_nm rise1 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr4ckp r4_ckb c4_2 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr4ckn r4_ckb c4_2 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr4tmn r4_m r4_ckb dr vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr4tmp r4_m c4_2 dr vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr4gmp r4_mb r4_m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr4gmn r4_mb r4_m vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr4fmp1 r4fm_pm r4_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr4fmp2 r4_m r4_ckb r4fm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr4fmn2 r4_m c4_2 r4fm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr4fmn1 r4fm_nm r4_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr4tsn r4_s c4_2 r4_mb vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr4tsp r4_s r4_ckb r4_mb vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr4gsp rise2 r4_s vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr4gsn rise2 r4_s vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr4fsp1 r4fs_pm rise2 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr4fsp2 r4_s c4_2 r4fs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr4fsn2 r4_s r4_ckb r4fs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr4fsn1 r4fs_nm rise2 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr6ckp r6_ckb c4_3 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr6ckn r6_ckb c4_3 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr6tmn r6_m r6_ckb dr vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr6tmp r6_m c4_3 dr vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr6gmp r6_mb r6_m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr6gmn r6_mb r6_m vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr6fmp1 r6fm_pm r6_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr6fmp2 r6_m r6_ckb r6fm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr6fmn2 r6_m c4_3 r6fm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr6fmn1 r6fm_nm r6_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr6tsn r6_s c4_3 r6_mb vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr6tsp r6_s r6_ckb r6_mb vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr6gsp rise3 r6_s vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr6gsn rise3 r6_s vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr6fsp1 r6fs_pm rise3 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr6fsp2 r6_s c4_3 r6fs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr6fsn2 r6_s r6_ckb r6fs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr6fsn1 r6fs_nm rise3 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr1ckp r1_ckb c4_2 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr1ckn r1_ckb c4_2 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr1tmn r1_m r1_ckb fall_even vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr1tmp r1_m c4_2 fall_even vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr1gmp r1_mb r1_m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr1gmn r1_mb r1_m vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr1fmp1 r1fm_pm r1_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr1fmp2 r1_m r1_ckb r1fm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr1fmn2 r1_m c4_2 r1fm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr1fmn1 r1fm_nm r1_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr1tsn r1_s c4_2 r1_mb vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr1tsp r1_s r1_ckb r1_mb vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr1gsp fall0 r1_s vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr1gsn fall0 r1_s vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr1fsp1 r1fs_pm fall0 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr1fsp2 r1_s c4_2 r1fs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr1fsn2 r1_s r1_ckb r1fs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr1fsn1 r1fs_nm fall0 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr3ckp r3_ckb c4_3 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr3ckn r3_ckb c4_3 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr3tmn r3_m r3_ckb fall_odd vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr3tmp r3_m c4_3 fall_odd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr3gmp r3_mb r3_m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr3gmn r3_mb r3_m vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr3fmp1 r3fm_pm r3_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr3fmp2 r3_m r3_ckb r3fm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr3fmn2 r3_m c4_3 r3fm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr3fmn1 r3fm_nm r3_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr3tsn r3_s c4_3 r3_mb vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr3tsp r3_s r3_ckb r3_mb vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr3gsp fall1 r3_s vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr3gsn fall1 r3_s vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr3fsp1 r3fs_pm fall1 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr3fsp2 r3_s c4_3 r3fs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr3fsn2 r3_s r3_ckb r3fs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr3fsn1 r3fs_nm fall1 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* Take the last falling-edge bit half a cycle after c4_3
Nlal1p lal1 c4_3 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: centres the last df bit
Nlal1n lal1 c4_3 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nlal2p lal2 lal1 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nlal2n lal2 lal1 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nlal2xp lal2x lal2 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ dummy gate load, tracks logic delay; lal1 and lal3 carry none, so the late copy clears the faster sampler's next bit
Nlal2xn lal2x lal2 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nlal3p lal3 lal2 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nlal3n lal3 lal2 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nlal4p late lal3 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nlal4n late lal3 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr7ckp r7_ckb late vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: same as the parking flops
Nr7ckn r7_ckb late vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr7tmn r7_m r7_ckb df vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr7tmp r7_m late df vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr7gmp r7_mb r7_m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr7gmn r7_mb r7_m vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr7fmp1 r7fm_pm r7_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr7fmp2 r7_m r7_ckb r7fm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr7fmn2 r7_m late r7fm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr7fmn1 r7fm_nm r7_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr7tsn r7_s late r7_mb vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr7tsp r7_s r7_ckb r7_mb vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr7gsp fall3 r7_s vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr7gsn fall3 r7_s vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr7fsp1 r7fs_pm fall3 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr7fsp2 r7_s late r7fs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr7fsn2 r7_s r7_ckb r7fs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr7fsn1 r7fs_nm fall3 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* Delay the output load past the last parked bit
Nldl1p ldl1 late vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 1 fin: output load delay
Nldl1n ldl1 late vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nldl1xp ldl1x ldl1 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ dummy gate load, tracks logic delay
Nldl1xn ldl1x ldl1 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nldl2p ldl2 ldl1 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nldl2n ldl2 ldl1 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nldl2xp ldl2x ldl2 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nldl2xn ldl2x ldl2 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nldl3p ldl3 ldl2 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nldl3n ldl3 ldl2 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nldl3xp ldl3x ldl3 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nldl3xn ldl3x ldl3 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nldl4p loadpre ldl3 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nldl4n loadpre ldl3 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nldbp loadn loadpre vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nldbn loadn loadpre vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nldop load loadn vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ 4 fins: eight flop clocks
Nldon load loadn vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* Output register, one load per word
Nq0ckp q0_ckb load vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 2 fins: FIFO input and wire
Nq0ckn q0_ckb load vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq0tmn q0_m q0_ckb rise0 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq0tmp q0_m load rise0 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq0gmp q0_mb q0_m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq0gmn q0_mb q0_m vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq0fmp1 q0fm_pm q0_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq0fmp2 q0_m q0_ckb q0fm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq0fmn2 q0_m load q0fm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq0fmn1 q0fm_nm q0_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq0tsn q0_s load q0_mb vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq0tsp q0_s q0_ckb q0_mb vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq0gsp q0_l q0_s vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nq0gsn q0_l q0_s vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nq0fsp1 q0fs_pm q0_l vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq0fsp2 q0_s load q0fs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq0fsn2 q0_s q0_ckb q0fs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq0fsn1 q0fs_nm q0_l vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Xq0drive q0_l q0_b q0 vdd vss demux_q_driver
Nq1ckp q1_ckb load vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq1ckn q1_ckb load vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq1tmn q1_m q1_ckb fall0 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq1tmp q1_m load fall0 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq1gmp q1_mb q1_m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq1gmn q1_mb q1_m vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq1fmp1 q1fm_pm q1_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq1fmp2 q1_m q1_ckb q1fm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq1fmn2 q1_m load q1fm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq1fmn1 q1fm_nm q1_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq1tsn q1_s load q1_mb vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq1tsp q1_s q1_ckb q1_mb vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq1gsp q1_l q1_s vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nq1gsn q1_l q1_s vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nq1fsp1 q1fs_pm q1_l vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq1fsp2 q1_s load q1fs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq1fsn2 q1_s q1_ckb q1fs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq1fsn1 q1fs_nm q1_l vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Xq1drive q1_l q1_b q1 vdd vss demux_q_driver
Nq2ckp q2_ckb load vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq2ckn q2_ckb load vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq2tmn q2_m q2_ckb rise1 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq2tmp q2_m load rise1 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq2gmp q2_mb q2_m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq2gmn q2_mb q2_m vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq2fmp1 q2fm_pm q2_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq2fmp2 q2_m q2_ckb q2fm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq2fmn2 q2_m load q2fm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq2fmn1 q2fm_nm q2_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq2tsn q2_s load q2_mb vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq2tsp q2_s q2_ckb q2_mb vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq2gsp q2_l q2_s vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nq2gsn q2_l q2_s vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nq2fsp1 q2fs_pm q2_l vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq2fsp2 q2_s load q2fs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq2fsn2 q2_s q2_ckb q2fs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq2fsn1 q2fs_nm q2_l vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Xq2drive q2_l q2_b q2 vdd vss demux_q_driver
Nq3ckp q3_ckb load vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq3ckn q3_ckb load vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq3tmn q3_m q3_ckb fall1 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq3tmp q3_m load fall1 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq3gmp q3_mb q3_m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq3gmn q3_mb q3_m vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq3fmp1 q3fm_pm q3_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq3fmp2 q3_m q3_ckb q3fm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq3fmn2 q3_m load q3fm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq3fmn1 q3fm_nm q3_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq3tsn q3_s load q3_mb vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq3tsp q3_s q3_ckb q3_mb vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq3gsp q3_l q3_s vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nq3gsn q3_l q3_s vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nq3fsp1 q3fs_pm q3_l vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq3fsp2 q3_s load q3fs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq3fsn2 q3_s q3_ckb q3fs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq3fsn1 q3fs_nm q3_l vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Xq3drive q3_l q3_b q3 vdd vss demux_q_driver
Nq4ckp q4_ckb load vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq4ckn q4_ckb load vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq4tmn q4_m q4_ckb rise2 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq4tmp q4_m load rise2 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq4gmp q4_mb q4_m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq4gmn q4_mb q4_m vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq4fmp1 q4fm_pm q4_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq4fmp2 q4_m q4_ckb q4fm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq4fmn2 q4_m load q4fm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq4fmn1 q4fm_nm q4_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq4tsn q4_s load q4_mb vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq4tsp q4_s q4_ckb q4_mb vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq4gsp q4_l q4_s vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nq4gsn q4_l q4_s vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nq4fsp1 q4fs_pm q4_l vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq4fsp2 q4_s load q4fs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq4fsn2 q4_s q4_ckb q4fs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq4fsn1 q4fs_nm q4_l vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Xq4drive q4_l q4_b q4 vdd vss demux_q_driver
Nq5ckp q5_ckb load vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq5ckn q5_ckb load vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq5tmn q5_m q5_ckb fall_even vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq5tmp q5_m load fall_even vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq5gmp q5_mb q5_m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq5gmn q5_mb q5_m vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq5fmp1 q5fm_pm q5_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq5fmp2 q5_m q5_ckb q5fm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq5fmn2 q5_m load q5fm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq5fmn1 q5fm_nm q5_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq5tsn q5_s load q5_mb vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq5tsp q5_s q5_ckb q5_mb vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq5gsp q5_l q5_s vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nq5gsn q5_l q5_s vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nq5fsp1 q5fs_pm q5_l vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq5fsp2 q5_s load q5fs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq5fsn2 q5_s q5_ckb q5fs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq5fsn1 q5fs_nm q5_l vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Xq5drive q5_l q5_b q5 vdd vss demux_q_driver
Nq6ckp q6_ckb load vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq6ckn q6_ckb load vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq6tmn q6_m q6_ckb rise3 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq6tmp q6_m load rise3 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq6gmp q6_mb q6_m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq6gmn q6_mb q6_m vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq6fmp1 q6fm_pm q6_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq6fmp2 q6_m q6_ckb q6fm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq6fmn2 q6_m load q6fm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq6fmn1 q6fm_nm q6_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq6tsn q6_s load q6_mb vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq6tsp q6_s q6_ckb q6_mb vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq6gsp q6_l q6_s vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nq6gsn q6_l q6_s vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nq6fsp1 q6fs_pm q6_l vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq6fsp2 q6_s load q6fs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq6fsn2 q6_s q6_ckb q6fs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq6fsn1 q6fs_nm q6_l vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Xq6drive q6_l q6_b q6 vdd vss demux_q_driver
Nq7ckp q7_ckb load vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq7ckn q7_ckb load vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq7tmn q7_m q7_ckb fall3 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq7tmp q7_m load fall3 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq7gmp q7_mb q7_m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq7gmn q7_mb q7_m vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq7fmp1 q7fm_pm q7_mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq7fmp2 q7_m q7_ckb q7fm_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq7fmn2 q7_m load q7fm_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq7fmn1 q7fm_nm q7_mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq7tsn q7_s load q7_mb vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq7tsp q7_s q7_ckb q7_mb vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq7gsp q7_l q7_s vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nq7gsn q7_l q7_s vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nq7fsp1 q7fs_pm q7_l vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq7fsp2 q7_s load q7fs_pm vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq7fsn2 q7_s q7_ckb q7fs_nm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq7fsn1 q7fs_nm q7_l vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Xq7drive q7_l q7_b q7 vdd vss demux_q_driver

* Wire load
Cw_fe_m fe_m vss {0.15f*wire*cscale}
Cw_fe_mb fe_mb vss {0.15f*wire*cscale}
Cw_fe_s fe_s vss {0.15f*wire*cscale}
Cw_fe_ckb fe_ckb vss {0.15f*wire*cscale}
Cw_fefm_pm fefm_pm vss {0.15f*wire*cscale}
Cw_fefm_nm fefm_nm vss {0.15f*wire*cscale}
Cw_fefs_pm fefs_pm vss {0.15f*wire*cscale}
Cw_fefs_nm fefs_nm vss {0.15f*wire*cscale}
Cw_fo_m fo_m vss {0.15f*wire*cscale}
Cw_fo_mb fo_mb vss {0.15f*wire*cscale}
Cw_fo_s fo_s vss {0.15f*wire*cscale}
Cw_fo_ckb fo_ckb vss {0.15f*wire*cscale}
Cw_fofm_pm fofm_pm vss {0.15f*wire*cscale}
Cw_fofm_nm fofm_nm vss {0.15f*wire*cscale}
Cw_fofs_pm fofs_pm vss {0.15f*wire*cscale}
Cw_fofs_nm fofs_nm vss {0.15f*wire*cscale}
Cw_fall_even fall_even vss {0.15f*wire*cscale}
Cw_fall_odd fall_odd vss {0.15f*wire*cscale}
Cw_r0_m r0_m vss {0.15f*wire*cscale}
Cw_r0_mb r0_mb vss {0.15f*wire*cscale}
Cw_r0_s r0_s vss {0.15f*wire*cscale}
Cw_r0_ckb r0_ckb vss {0.15f*wire*cscale}
Cw_r0fm_pm r0fm_pm vss {0.15f*wire*cscale}
Cw_r0fm_nm r0fm_nm vss {0.15f*wire*cscale}
Cw_r0fs_pm r0fs_pm vss {0.15f*wire*cscale}
Cw_r0fs_nm r0fs_nm vss {0.15f*wire*cscale}
Cw_r2_m r2_m vss {0.15f*wire*cscale}
Cw_r2_mb r2_mb vss {0.15f*wire*cscale}
Cw_r2_s r2_s vss {0.15f*wire*cscale}
Cw_r2_ckb r2_ckb vss {0.15f*wire*cscale}
Cw_r2fm_pm r2fm_pm vss {0.15f*wire*cscale}
Cw_r2fm_nm r2fm_nm vss {0.15f*wire*cscale}
Cw_r2fs_pm r2fs_pm vss {0.15f*wire*cscale}
Cw_r2fs_nm r2fs_nm vss {0.15f*wire*cscale}
Cw_r4_m r4_m vss {0.15f*wire*cscale}
Cw_r4_mb r4_mb vss {0.15f*wire*cscale}
Cw_r4_s r4_s vss {0.15f*wire*cscale}
Cw_r4_ckb r4_ckb vss {0.15f*wire*cscale}
Cw_r4fm_pm r4fm_pm vss {0.15f*wire*cscale}
Cw_r4fm_nm r4fm_nm vss {0.15f*wire*cscale}
Cw_r4fs_pm r4fs_pm vss {0.15f*wire*cscale}
Cw_r4fs_nm r4fs_nm vss {0.15f*wire*cscale}
Cw_r6_m r6_m vss {0.15f*wire*cscale}
Cw_r6_mb r6_mb vss {0.15f*wire*cscale}
Cw_r6_s r6_s vss {0.15f*wire*cscale}
Cw_r6_ckb r6_ckb vss {0.15f*wire*cscale}
Cw_r6fm_pm r6fm_pm vss {0.15f*wire*cscale}
Cw_r6fm_nm r6fm_nm vss {0.15f*wire*cscale}
Cw_r6fs_pm r6fs_pm vss {0.15f*wire*cscale}
Cw_r6fs_nm r6fs_nm vss {0.15f*wire*cscale}
Cw_r1_m r1_m vss {0.15f*wire*cscale}
Cw_r1_mb r1_mb vss {0.15f*wire*cscale}
Cw_r1_s r1_s vss {0.15f*wire*cscale}
Cw_r1_ckb r1_ckb vss {0.15f*wire*cscale}
Cw_r1fm_pm r1fm_pm vss {0.15f*wire*cscale}
Cw_r1fm_nm r1fm_nm vss {0.15f*wire*cscale}
Cw_r1fs_pm r1fs_pm vss {0.15f*wire*cscale}
Cw_r1fs_nm r1fs_nm vss {0.15f*wire*cscale}
Cw_r3_m r3_m vss {0.15f*wire*cscale}
Cw_r3_mb r3_mb vss {0.15f*wire*cscale}
Cw_r3_s r3_s vss {0.15f*wire*cscale}
Cw_r3_ckb r3_ckb vss {0.15f*wire*cscale}
Cw_r3fm_pm r3fm_pm vss {0.15f*wire*cscale}
Cw_r3fm_nm r3fm_nm vss {0.15f*wire*cscale}
Cw_r3fs_pm r3fs_pm vss {0.15f*wire*cscale}
Cw_r3fs_nm r3fs_nm vss {0.15f*wire*cscale}
Cw_rise0 rise0 vss {0.15f*wire*cscale}
Cw_rise1 rise1 vss {0.15f*wire*cscale}
Cw_rise2 rise2 vss {0.15f*wire*cscale}
Cw_rise3 rise3 vss {0.15f*wire*cscale}
Cw_fall0 fall0 vss {0.15f*wire*cscale}
Cw_fall1 fall1 vss {0.15f*wire*cscale}
Cw_lal1 lal1 vss {0.15f*wire*cscale}
Cw_lal2 lal2 vss {0.15f*wire*cscale}
Cw_lal2x lal2x vss {0.15f*wire*cscale}
Cw_lal3 lal3 vss {0.15f*wire*cscale}
Cw_late late vss {0.15f*wire*cscale}
Cw_r7_m r7_m vss {0.15f*wire*cscale}
Cw_r7_mb r7_mb vss {0.15f*wire*cscale}
Cw_r7_s r7_s vss {0.15f*wire*cscale}
Cw_r7_ckb r7_ckb vss {0.15f*wire*cscale}
Cw_r7fm_pm r7fm_pm vss {0.15f*wire*cscale}
Cw_r7fm_nm r7fm_nm vss {0.15f*wire*cscale}
Cw_r7fs_pm r7fs_pm vss {0.15f*wire*cscale}
Cw_r7fs_nm r7fs_nm vss {0.15f*wire*cscale}
Cw_fall3 fall3 vss {0.15f*wire*cscale}
Cw_ldl1 ldl1 vss {0.15f*wire*cscale}
Cw_ldl1x ldl1x vss {0.15f*wire*cscale}
Cw_ldl2 ldl2 vss {0.15f*wire*cscale}
Cw_ldl2x ldl2x vss {0.15f*wire*cscale}
Cw_ldl3 ldl3 vss {0.15f*wire*cscale}
Cw_ldl3x ldl3x vss {0.15f*wire*cscale}
Cw_loadpre loadpre vss {0.15f*wire*cscale}
Cw_loadn loadn vss {0.15f*wire*cscale}
Cw_load load vss {0.15f*wire*cscale}
Cw_q0_m q0_m vss {0.15f*wire*cscale}
Cw_q0_mb q0_mb vss {0.15f*wire*cscale}
Cw_q0_s q0_s vss {0.15f*wire*cscale}
Cw_q0_ckb q0_ckb vss {0.15f*wire*cscale}
Cw_q0fm_pm q0fm_pm vss {0.15f*wire*cscale}
Cw_q0fm_nm q0fm_nm vss {0.15f*wire*cscale}
Cw_q0fs_pm q0fs_pm vss {0.15f*wire*cscale}
Cw_q0fs_nm q0fs_nm vss {0.15f*wire*cscale}
Cw_q1_m q1_m vss {0.15f*wire*cscale}
Cw_q1_mb q1_mb vss {0.15f*wire*cscale}
Cw_q1_s q1_s vss {0.15f*wire*cscale}
Cw_q1_ckb q1_ckb vss {0.15f*wire*cscale}
Cw_q1fm_pm q1fm_pm vss {0.15f*wire*cscale}
Cw_q1fm_nm q1fm_nm vss {0.15f*wire*cscale}
Cw_q1fs_pm q1fs_pm vss {0.15f*wire*cscale}
Cw_q1fs_nm q1fs_nm vss {0.15f*wire*cscale}
Cw_q2_m q2_m vss {0.15f*wire*cscale}
Cw_q2_mb q2_mb vss {0.15f*wire*cscale}
Cw_q2_s q2_s vss {0.15f*wire*cscale}
Cw_q2_ckb q2_ckb vss {0.15f*wire*cscale}
Cw_q2fm_pm q2fm_pm vss {0.15f*wire*cscale}
Cw_q2fm_nm q2fm_nm vss {0.15f*wire*cscale}
Cw_q2fs_pm q2fs_pm vss {0.15f*wire*cscale}
Cw_q2fs_nm q2fs_nm vss {0.15f*wire*cscale}
Cw_q3_m q3_m vss {0.15f*wire*cscale}
Cw_q3_mb q3_mb vss {0.15f*wire*cscale}
Cw_q3_s q3_s vss {0.15f*wire*cscale}
Cw_q3_ckb q3_ckb vss {0.15f*wire*cscale}
Cw_q3fm_pm q3fm_pm vss {0.15f*wire*cscale}
Cw_q3fm_nm q3fm_nm vss {0.15f*wire*cscale}
Cw_q3fs_pm q3fs_pm vss {0.15f*wire*cscale}
Cw_q3fs_nm q3fs_nm vss {0.15f*wire*cscale}
Cw_q4_m q4_m vss {0.15f*wire*cscale}
Cw_q4_mb q4_mb vss {0.15f*wire*cscale}
Cw_q4_s q4_s vss {0.15f*wire*cscale}
Cw_q4_ckb q4_ckb vss {0.15f*wire*cscale}
Cw_q4fm_pm q4fm_pm vss {0.15f*wire*cscale}
Cw_q4fm_nm q4fm_nm vss {0.15f*wire*cscale}
Cw_q4fs_pm q4fs_pm vss {0.15f*wire*cscale}
Cw_q4fs_nm q4fs_nm vss {0.15f*wire*cscale}
Cw_q5_m q5_m vss {0.15f*wire*cscale}
Cw_q5_mb q5_mb vss {0.15f*wire*cscale}
Cw_q5_s q5_s vss {0.15f*wire*cscale}
Cw_q5_ckb q5_ckb vss {0.15f*wire*cscale}
Cw_q5fm_pm q5fm_pm vss {0.15f*wire*cscale}
Cw_q5fm_nm q5fm_nm vss {0.15f*wire*cscale}
Cw_q5fs_pm q5fs_pm vss {0.15f*wire*cscale}
Cw_q5fs_nm q5fs_nm vss {0.15f*wire*cscale}
Cw_q6_m q6_m vss {0.15f*wire*cscale}
Cw_q6_mb q6_mb vss {0.15f*wire*cscale}
Cw_q6_s q6_s vss {0.15f*wire*cscale}
Cw_q6_ckb q6_ckb vss {0.15f*wire*cscale}
Cw_q6fm_pm q6fm_pm vss {0.15f*wire*cscale}
Cw_q6fm_nm q6fm_nm vss {0.15f*wire*cscale}
Cw_q6fs_pm q6fs_pm vss {0.15f*wire*cscale}
Cw_q6fs_nm q6fs_nm vss {0.15f*wire*cscale}
Cw_q7_m q7_m vss {0.15f*wire*cscale}
Cw_q7_mb q7_mb vss {0.15f*wire*cscale}
Cw_q7_s q7_s vss {0.15f*wire*cscale}
Cw_q7_ckb q7_ckb vss {0.15f*wire*cscale}
Cw_q7fm_pm q7fm_pm vss {0.15f*wire*cscale}
Cw_q7fm_nm q7fm_nm vss {0.15f*wire*cscale}
Cw_q7fs_pm q7fs_pm vss {0.15f*wire*cscale}
Cw_q7fs_nm q7fs_nm vss {0.15f*wire*cscale}
Cw_q0_l q0_l vss {0.15f*wire*cscale}
Cw_q0_b q0_b vss {0.15f*wire*cscale}
Cw_q1_l q1_l vss {0.15f*wire*cscale}
Cw_q1_b q1_b vss {0.15f*wire*cscale}
Cw_q2_l q2_l vss {0.15f*wire*cscale}
Cw_q2_b q2_b vss {0.15f*wire*cscale}
Cw_q3_l q3_l vss {0.15f*wire*cscale}
Cw_q3_b q3_b vss {0.15f*wire*cscale}
Cw_q4_l q4_l vss {0.15f*wire*cscale}
Cw_q4_b q4_b vss {0.15f*wire*cscale}
Cw_q5_l q5_l vss {0.15f*wire*cscale}
Cw_q5_b q5_b vss {0.15f*wire*cscale}
Cw_q6_l q6_l vss {0.15f*wire*cscale}
Cw_q6_b q6_b vss {0.15f*wire*cscale}
Cw_q7_l q7_l vss {0.15f*wire*cscale}
Cw_q7_b q7_b vss {0.15f*wire*cscale}
.ends demux
