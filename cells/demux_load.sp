* Demux clock load
.subckt demux_load c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 vdd vss

* Seven demuxes' clock pins (cells/demux.sp)
* A demux flop puts 3 P and 3 N fins on its clock: the 1-fin clock inverter and one device of
* each of its four transmission and feedback gates. c2_1, c2_0, c4_1 and c4_0 clock one flop
* each, c4_2 two (rise2, fall0), and c4_3 two flops and the 1-fin inverter of the late copy,
* so 7 P and 7 N. The devices sit on the rails because their channels go nowhere else.
Nc21n vss c2_1 vss vss nmos_lvt l=20n nfin=21 asej={aj(21)} adej={aj(21)} psej={pj(21)} pdej={pj(21)} $ 7 x 3 fins
Nc21p vdd c2_1 vdd vdd pmos_lvt l=20n nfin=21 asej={aj(21)} adej={aj(21)} psej={pj(21)} pdej={pj(21)} $ 7 x 3 fins
Nc20n vss c2_0 vss vss nmos_lvt l=20n nfin=21 asej={aj(21)} adej={aj(21)} psej={pj(21)} pdej={pj(21)} $ 7 x 3 fins
Nc20p vdd c2_0 vdd vdd pmos_lvt l=20n nfin=21 asej={aj(21)} adej={aj(21)} psej={pj(21)} pdej={pj(21)} $ 7 x 3 fins
Nc43n vss c4_3 vss vss nmos_lvt l=20n nfin=49 asej={aj(49)} adej={aj(49)} psej={pj(49)} pdej={pj(49)} $ 7 x 7 fins
Nc43p vdd c4_3 vdd vdd pmos_lvt l=20n nfin=49 asej={aj(49)} adej={aj(49)} psej={pj(49)} pdej={pj(49)} $ 7 x 7 fins
Nc42n vss c4_2 vss vss nmos_lvt l=20n nfin=42 asej={aj(42)} adej={aj(42)} psej={pj(42)} pdej={pj(42)} $ 7 x 6 fins
Nc42p vdd c4_2 vdd vdd pmos_lvt l=20n nfin=42 asej={aj(42)} adej={aj(42)} psej={pj(42)} pdej={pj(42)} $ 7 x 6 fins
Nc41n vss c4_1 vss vss nmos_lvt l=20n nfin=21 asej={aj(21)} adej={aj(21)} psej={pj(21)} pdej={pj(21)} $ 7 x 3 fins
Nc41p vdd c4_1 vdd vdd pmos_lvt l=20n nfin=21 asej={aj(21)} adej={aj(21)} psej={pj(21)} pdej={pj(21)} $ 7 x 3 fins
Nc40n vss c4_0 vss vss nmos_lvt l=20n nfin=21 asej={aj(21)} adej={aj(21)} psej={pj(21)} pdej={pj(21)} $ 7 x 3 fins
Nc40p vdd c4_0 vdd vdd pmos_lvt l=20n nfin=21 asej={aj(21)} adej={aj(21)} psej={pj(21)} pdej={pj(21)} $ 7 x 3 fins

* Wire to seven slices
Cw_c2_1 c2_1 vss {7*0.15f*wire*cscale}
Cw_c2_0 c2_0 vss {7*0.15f*wire*cscale}
Cw_c4_3 c4_3 vss {7*0.15f*wire*cscale}
Cw_c4_2 c4_2 vss {7*0.15f*wire*cscale}
Cw_c4_1 c4_1 vss {7*0.15f*wire*cscale}
Cw_c4_0 c4_0 vss {7*0.15f*wire*cscale}
.ends demux_load
