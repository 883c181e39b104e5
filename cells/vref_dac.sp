* VREF ladder DAC
.subckt vref_dac code5 code4 code3 code2 code1 code0 vref vdd vddq vss

* Code complements
Ninverse0n code0_b code0 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ninverse0p code0_b code0 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ninverse1n code1_b code1 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ninverse1p code1_b code1 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ninverse2n code2_b code2 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ninverse2p code2_b code2 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ninverse3n code3_b code3 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ninverse3p code3_b code3 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ninverse4n code4_b code4 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ninverse4p code4_b code4 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ninverse5n code5_b code5 vss vss nmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ninverse5p code5_b code5 vdd vdd pmos_rvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* Ladder, 59.7 to 190.3 mV at vddq = 0.5 V
* The 12 kohm string draws 42 uA from vddq. The end resistors put code 0 a little under 60 mV and
* code 63 a little over 190 mV, which leaves some margin on both ends of the span.
Rtop vddq tap63 {7433*rscale}
Rstep63 tap63 tap62 {49.75*rscale} $ 2.07 mV a step
Rstep62 tap62 tap61 {49.75*rscale}
Rstep61 tap61 tap60 {49.75*rscale}
Rstep60 tap60 tap59 {49.75*rscale}
Rstep59 tap59 tap58 {49.75*rscale}
Rstep58 tap58 tap57 {49.75*rscale}
Rstep57 tap57 tap56 {49.75*rscale}
Rstep56 tap56 tap55 {49.75*rscale}
Rstep55 tap55 tap54 {49.75*rscale}
Rstep54 tap54 tap53 {49.75*rscale}
Rstep53 tap53 tap52 {49.75*rscale}
Rstep52 tap52 tap51 {49.75*rscale}
Rstep51 tap51 tap50 {49.75*rscale}
Rstep50 tap50 tap49 {49.75*rscale}
Rstep49 tap49 tap48 {49.75*rscale}
Rstep48 tap48 tap47 {49.75*rscale}
Rstep47 tap47 tap46 {49.75*rscale}
Rstep46 tap46 tap45 {49.75*rscale}
Rstep45 tap45 tap44 {49.75*rscale}
Rstep44 tap44 tap43 {49.75*rscale}
Rstep43 tap43 tap42 {49.75*rscale}
Rstep42 tap42 tap41 {49.75*rscale}
Rstep41 tap41 tap40 {49.75*rscale}
Rstep40 tap40 tap39 {49.75*rscale}
Rstep39 tap39 tap38 {49.75*rscale}
Rstep38 tap38 tap37 {49.75*rscale}
Rstep37 tap37 tap36 {49.75*rscale}
Rstep36 tap36 tap35 {49.75*rscale}
Rstep35 tap35 tap34 {49.75*rscale}
Rstep34 tap34 tap33 {49.75*rscale}
Rstep33 tap33 tap32 {49.75*rscale}
Rstep32 tap32 tap31 {49.75*rscale}
Rstep31 tap31 tap30 {49.75*rscale}
Rstep30 tap30 tap29 {49.75*rscale}
Rstep29 tap29 tap28 {49.75*rscale}
Rstep28 tap28 tap27 {49.75*rscale}
Rstep27 tap27 tap26 {49.75*rscale}
Rstep26 tap26 tap25 {49.75*rscale}
Rstep25 tap25 tap24 {49.75*rscale}
Rstep24 tap24 tap23 {49.75*rscale}
Rstep23 tap23 tap22 {49.75*rscale}
Rstep22 tap22 tap21 {49.75*rscale}
Rstep21 tap21 tap20 {49.75*rscale}
Rstep20 tap20 tap19 {49.75*rscale}
Rstep19 tap19 tap18 {49.75*rscale}
Rstep18 tap18 tap17 {49.75*rscale}
Rstep17 tap17 tap16 {49.75*rscale}
Rstep16 tap16 tap15 {49.75*rscale}
Rstep15 tap15 tap14 {49.75*rscale}
Rstep14 tap14 tap13 {49.75*rscale}
Rstep13 tap13 tap12 {49.75*rscale}
Rstep12 tap12 tap11 {49.75*rscale}
Rstep11 tap11 tap10 {49.75*rscale}
Rstep10 tap10 tap9 {49.75*rscale}
Rstep9 tap9 tap8 {49.75*rscale}
Rstep8 tap8 tap7 {49.75*rscale}
Rstep7 tap7 tap6 {49.75*rscale}
Rstep6 tap6 tap5 {49.75*rscale}
Rstep5 tap5 tap4 {49.75*rscale}
Rstep4 tap4 tap3 {49.75*rscale}
Rstep3 tap3 tap2 {49.75*rscale}
Rstep2 tap2 tap1 {49.75*rscale}
Rstep1 tap1 tap0 {49.75*rscale}
Rbottom tap0 vss {1433*rscale}

* Pass tree, LSB next to the ladder
* Every pass device is a 6-fin nmos_lvt, so that a full-scale step settles to half a step in about
* 16 ns at ss_hot with 200 fF and the receiver's kickback on vref. With 8 fins the operating point of
* the DAC and receiver at mid-scale no longer converges at ss_cold.
* Level 1, code0
Npass1_0 tree1_0 code0_b tap0 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_1 tree1_0 code0 tap1 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_2 tree1_1 code0_b tap2 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_3 tree1_1 code0 tap3 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_4 tree1_2 code0_b tap4 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_5 tree1_2 code0 tap5 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_6 tree1_3 code0_b tap6 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_7 tree1_3 code0 tap7 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_8 tree1_4 code0_b tap8 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_9 tree1_4 code0 tap9 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_10 tree1_5 code0_b tap10 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_11 tree1_5 code0 tap11 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_12 tree1_6 code0_b tap12 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_13 tree1_6 code0 tap13 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_14 tree1_7 code0_b tap14 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_15 tree1_7 code0 tap15 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_16 tree1_8 code0_b tap16 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_17 tree1_8 code0 tap17 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_18 tree1_9 code0_b tap18 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_19 tree1_9 code0 tap19 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_20 tree1_10 code0_b tap20 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_21 tree1_10 code0 tap21 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_22 tree1_11 code0_b tap22 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_23 tree1_11 code0 tap23 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_24 tree1_12 code0_b tap24 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_25 tree1_12 code0 tap25 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_26 tree1_13 code0_b tap26 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_27 tree1_13 code0 tap27 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_28 tree1_14 code0_b tap28 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_29 tree1_14 code0 tap29 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_30 tree1_15 code0_b tap30 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_31 tree1_15 code0 tap31 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_32 tree1_16 code0_b tap32 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_33 tree1_16 code0 tap33 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_34 tree1_17 code0_b tap34 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_35 tree1_17 code0 tap35 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_36 tree1_18 code0_b tap36 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_37 tree1_18 code0 tap37 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_38 tree1_19 code0_b tap38 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_39 tree1_19 code0 tap39 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_40 tree1_20 code0_b tap40 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_41 tree1_20 code0 tap41 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_42 tree1_21 code0_b tap42 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_43 tree1_21 code0 tap43 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_44 tree1_22 code0_b tap44 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_45 tree1_22 code0 tap45 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_46 tree1_23 code0_b tap46 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_47 tree1_23 code0 tap47 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_48 tree1_24 code0_b tap48 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_49 tree1_24 code0 tap49 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_50 tree1_25 code0_b tap50 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_51 tree1_25 code0 tap51 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_52 tree1_26 code0_b tap52 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_53 tree1_26 code0 tap53 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_54 tree1_27 code0_b tap54 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_55 tree1_27 code0 tap55 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_56 tree1_28 code0_b tap56 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_57 tree1_28 code0 tap57 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_58 tree1_29 code0_b tap58 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_59 tree1_29 code0 tap59 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_60 tree1_30 code0_b tap60 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_61 tree1_30 code0 tap61 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_62 tree1_31 code0_b tap62 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass1_63 tree1_31 code0 tap63 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
* Level 2, code1
Npass2_0 tree2_0 code1_b tree1_0 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_1 tree2_0 code1 tree1_1 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_2 tree2_1 code1_b tree1_2 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_3 tree2_1 code1 tree1_3 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_4 tree2_2 code1_b tree1_4 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_5 tree2_2 code1 tree1_5 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_6 tree2_3 code1_b tree1_6 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_7 tree2_3 code1 tree1_7 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_8 tree2_4 code1_b tree1_8 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_9 tree2_4 code1 tree1_9 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_10 tree2_5 code1_b tree1_10 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_11 tree2_5 code1 tree1_11 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_12 tree2_6 code1_b tree1_12 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_13 tree2_6 code1 tree1_13 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_14 tree2_7 code1_b tree1_14 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_15 tree2_7 code1 tree1_15 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_16 tree2_8 code1_b tree1_16 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_17 tree2_8 code1 tree1_17 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_18 tree2_9 code1_b tree1_18 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_19 tree2_9 code1 tree1_19 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_20 tree2_10 code1_b tree1_20 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_21 tree2_10 code1 tree1_21 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_22 tree2_11 code1_b tree1_22 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_23 tree2_11 code1 tree1_23 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_24 tree2_12 code1_b tree1_24 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_25 tree2_12 code1 tree1_25 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_26 tree2_13 code1_b tree1_26 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_27 tree2_13 code1 tree1_27 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_28 tree2_14 code1_b tree1_28 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_29 tree2_14 code1 tree1_29 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_30 tree2_15 code1_b tree1_30 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass2_31 tree2_15 code1 tree1_31 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
* Level 3, code2
Npass3_0 tree3_0 code2_b tree2_0 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass3_1 tree3_0 code2 tree2_1 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass3_2 tree3_1 code2_b tree2_2 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass3_3 tree3_1 code2 tree2_3 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass3_4 tree3_2 code2_b tree2_4 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass3_5 tree3_2 code2 tree2_5 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass3_6 tree3_3 code2_b tree2_6 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass3_7 tree3_3 code2 tree2_7 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass3_8 tree3_4 code2_b tree2_8 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass3_9 tree3_4 code2 tree2_9 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass3_10 tree3_5 code2_b tree2_10 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass3_11 tree3_5 code2 tree2_11 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass3_12 tree3_6 code2_b tree2_12 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass3_13 tree3_6 code2 tree2_13 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass3_14 tree3_7 code2_b tree2_14 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass3_15 tree3_7 code2 tree2_15 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
* Level 4, code3
Npass4_0 tree4_0 code3_b tree3_0 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass4_1 tree4_0 code3 tree3_1 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass4_2 tree4_1 code3_b tree3_2 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass4_3 tree4_1 code3 tree3_3 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass4_4 tree4_2 code3_b tree3_4 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass4_5 tree4_2 code3 tree3_5 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass4_6 tree4_3 code3_b tree3_6 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass4_7 tree4_3 code3 tree3_7 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
* Level 5, code4
Npass5_0 tree5_0 code4_b tree4_0 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass5_1 tree5_0 code4 tree4_1 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass5_2 tree5_1 code4_b tree4_2 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass5_3 tree5_1 code4 tree4_3 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
* Level 6, code5
Npass6_0 vref code5_b tree5_0 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Npass6_1 vref code5 tree5_1 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}

* Output decoupling
Cdecouple vref vss {200f*cscale} $ keeps the receiver's kickback ripple near half a step at ff

* Wire load
Cw_code0_b code0_b vss {0.15f*wire*cscale}
Cw_code1_b code1_b vss {0.15f*wire*cscale}
Cw_code2_b code2_b vss {0.15f*wire*cscale}
Cw_code3_b code3_b vss {0.15f*wire*cscale}
Cw_code4_b code4_b vss {0.15f*wire*cscale}
Cw_code5_b code5_b vss {0.15f*wire*cscale}
Cw_tap0 tap0 vss {0.15f*wire*cscale}
Cw_tap1 tap1 vss {0.15f*wire*cscale}
Cw_tap2 tap2 vss {0.15f*wire*cscale}
Cw_tap3 tap3 vss {0.15f*wire*cscale}
Cw_tap4 tap4 vss {0.15f*wire*cscale}
Cw_tap5 tap5 vss {0.15f*wire*cscale}
Cw_tap6 tap6 vss {0.15f*wire*cscale}
Cw_tap7 tap7 vss {0.15f*wire*cscale}
Cw_tap8 tap8 vss {0.15f*wire*cscale}
Cw_tap9 tap9 vss {0.15f*wire*cscale}
Cw_tap10 tap10 vss {0.15f*wire*cscale}
Cw_tap11 tap11 vss {0.15f*wire*cscale}
Cw_tap12 tap12 vss {0.15f*wire*cscale}
Cw_tap13 tap13 vss {0.15f*wire*cscale}
Cw_tap14 tap14 vss {0.15f*wire*cscale}
Cw_tap15 tap15 vss {0.15f*wire*cscale}
Cw_tap16 tap16 vss {0.15f*wire*cscale}
Cw_tap17 tap17 vss {0.15f*wire*cscale}
Cw_tap18 tap18 vss {0.15f*wire*cscale}
Cw_tap19 tap19 vss {0.15f*wire*cscale}
Cw_tap20 tap20 vss {0.15f*wire*cscale}
Cw_tap21 tap21 vss {0.15f*wire*cscale}
Cw_tap22 tap22 vss {0.15f*wire*cscale}
Cw_tap23 tap23 vss {0.15f*wire*cscale}
Cw_tap24 tap24 vss {0.15f*wire*cscale}
Cw_tap25 tap25 vss {0.15f*wire*cscale}
Cw_tap26 tap26 vss {0.15f*wire*cscale}
Cw_tap27 tap27 vss {0.15f*wire*cscale}
Cw_tap28 tap28 vss {0.15f*wire*cscale}
Cw_tap29 tap29 vss {0.15f*wire*cscale}
Cw_tap30 tap30 vss {0.15f*wire*cscale}
Cw_tap31 tap31 vss {0.15f*wire*cscale}
Cw_tap32 tap32 vss {0.15f*wire*cscale}
Cw_tap33 tap33 vss {0.15f*wire*cscale}
Cw_tap34 tap34 vss {0.15f*wire*cscale}
Cw_tap35 tap35 vss {0.15f*wire*cscale}
Cw_tap36 tap36 vss {0.15f*wire*cscale}
Cw_tap37 tap37 vss {0.15f*wire*cscale}
Cw_tap38 tap38 vss {0.15f*wire*cscale}
Cw_tap39 tap39 vss {0.15f*wire*cscale}
Cw_tap40 tap40 vss {0.15f*wire*cscale}
Cw_tap41 tap41 vss {0.15f*wire*cscale}
Cw_tap42 tap42 vss {0.15f*wire*cscale}
Cw_tap43 tap43 vss {0.15f*wire*cscale}
Cw_tap44 tap44 vss {0.15f*wire*cscale}
Cw_tap45 tap45 vss {0.15f*wire*cscale}
Cw_tap46 tap46 vss {0.15f*wire*cscale}
Cw_tap47 tap47 vss {0.15f*wire*cscale}
Cw_tap48 tap48 vss {0.15f*wire*cscale}
Cw_tap49 tap49 vss {0.15f*wire*cscale}
Cw_tap50 tap50 vss {0.15f*wire*cscale}
Cw_tap51 tap51 vss {0.15f*wire*cscale}
Cw_tap52 tap52 vss {0.15f*wire*cscale}
Cw_tap53 tap53 vss {0.15f*wire*cscale}
Cw_tap54 tap54 vss {0.15f*wire*cscale}
Cw_tap55 tap55 vss {0.15f*wire*cscale}
Cw_tap56 tap56 vss {0.15f*wire*cscale}
Cw_tap57 tap57 vss {0.15f*wire*cscale}
Cw_tap58 tap58 vss {0.15f*wire*cscale}
Cw_tap59 tap59 vss {0.15f*wire*cscale}
Cw_tap60 tap60 vss {0.15f*wire*cscale}
Cw_tap61 tap61 vss {0.15f*wire*cscale}
Cw_tap62 tap62 vss {0.15f*wire*cscale}
Cw_tap63 tap63 vss {0.15f*wire*cscale}
Cw_tree1_0 tree1_0 vss {0.15f*wire*cscale}
Cw_tree1_1 tree1_1 vss {0.15f*wire*cscale}
Cw_tree1_2 tree1_2 vss {0.15f*wire*cscale}
Cw_tree1_3 tree1_3 vss {0.15f*wire*cscale}
Cw_tree1_4 tree1_4 vss {0.15f*wire*cscale}
Cw_tree1_5 tree1_5 vss {0.15f*wire*cscale}
Cw_tree1_6 tree1_6 vss {0.15f*wire*cscale}
Cw_tree1_7 tree1_7 vss {0.15f*wire*cscale}
Cw_tree1_8 tree1_8 vss {0.15f*wire*cscale}
Cw_tree1_9 tree1_9 vss {0.15f*wire*cscale}
Cw_tree1_10 tree1_10 vss {0.15f*wire*cscale}
Cw_tree1_11 tree1_11 vss {0.15f*wire*cscale}
Cw_tree1_12 tree1_12 vss {0.15f*wire*cscale}
Cw_tree1_13 tree1_13 vss {0.15f*wire*cscale}
Cw_tree1_14 tree1_14 vss {0.15f*wire*cscale}
Cw_tree1_15 tree1_15 vss {0.15f*wire*cscale}
Cw_tree1_16 tree1_16 vss {0.15f*wire*cscale}
Cw_tree1_17 tree1_17 vss {0.15f*wire*cscale}
Cw_tree1_18 tree1_18 vss {0.15f*wire*cscale}
Cw_tree1_19 tree1_19 vss {0.15f*wire*cscale}
Cw_tree1_20 tree1_20 vss {0.15f*wire*cscale}
Cw_tree1_21 tree1_21 vss {0.15f*wire*cscale}
Cw_tree1_22 tree1_22 vss {0.15f*wire*cscale}
Cw_tree1_23 tree1_23 vss {0.15f*wire*cscale}
Cw_tree1_24 tree1_24 vss {0.15f*wire*cscale}
Cw_tree1_25 tree1_25 vss {0.15f*wire*cscale}
Cw_tree1_26 tree1_26 vss {0.15f*wire*cscale}
Cw_tree1_27 tree1_27 vss {0.15f*wire*cscale}
Cw_tree1_28 tree1_28 vss {0.15f*wire*cscale}
Cw_tree1_29 tree1_29 vss {0.15f*wire*cscale}
Cw_tree1_30 tree1_30 vss {0.15f*wire*cscale}
Cw_tree1_31 tree1_31 vss {0.15f*wire*cscale}
Cw_tree2_0 tree2_0 vss {0.15f*wire*cscale}
Cw_tree2_1 tree2_1 vss {0.15f*wire*cscale}
Cw_tree2_2 tree2_2 vss {0.15f*wire*cscale}
Cw_tree2_3 tree2_3 vss {0.15f*wire*cscale}
Cw_tree2_4 tree2_4 vss {0.15f*wire*cscale}
Cw_tree2_5 tree2_5 vss {0.15f*wire*cscale}
Cw_tree2_6 tree2_6 vss {0.15f*wire*cscale}
Cw_tree2_7 tree2_7 vss {0.15f*wire*cscale}
Cw_tree2_8 tree2_8 vss {0.15f*wire*cscale}
Cw_tree2_9 tree2_9 vss {0.15f*wire*cscale}
Cw_tree2_10 tree2_10 vss {0.15f*wire*cscale}
Cw_tree2_11 tree2_11 vss {0.15f*wire*cscale}
Cw_tree2_12 tree2_12 vss {0.15f*wire*cscale}
Cw_tree2_13 tree2_13 vss {0.15f*wire*cscale}
Cw_tree2_14 tree2_14 vss {0.15f*wire*cscale}
Cw_tree2_15 tree2_15 vss {0.15f*wire*cscale}
Cw_tree3_0 tree3_0 vss {0.15f*wire*cscale}
Cw_tree3_1 tree3_1 vss {0.15f*wire*cscale}
Cw_tree3_2 tree3_2 vss {0.15f*wire*cscale}
Cw_tree3_3 tree3_3 vss {0.15f*wire*cscale}
Cw_tree3_4 tree3_4 vss {0.15f*wire*cscale}
Cw_tree3_5 tree3_5 vss {0.15f*wire*cscale}
Cw_tree3_6 tree3_6 vss {0.15f*wire*cscale}
Cw_tree3_7 tree3_7 vss {0.15f*wire*cscale}
Cw_tree4_0 tree4_0 vss {0.15f*wire*cscale}
Cw_tree4_1 tree4_1 vss {0.15f*wire*cscale}
Cw_tree4_2 tree4_2 vss {0.15f*wire*cscale}
Cw_tree4_3 tree4_3 vss {0.15f*wire*cscale}
Cw_tree5_0 tree5_0 vss {0.15f*wire*cscale}
Cw_tree5_1 tree5_1 vss {0.15f*wire*cscale}
Cw_vref vref vss {0.15f*wire*cscale}
.ends vref_dac
