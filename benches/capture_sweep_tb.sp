Capture chain of a byte: samplers, demux and divider, data moved across the clock

* Supply
Vdd vdd 0 {vdd}

* stimulus begin
* Written by kouread/blocks.py (python3 -m kouread.blocks decks); edit the generator
* Strobe bursts, each after an open pulse; gate_en falls between bursts to freeze the divider
Vstrobe strobe_src 0 pwl(
+ 0 0 394.0000p 0 406.0000p {vdd} 456.5000p {vdd} 468.5000p 0 519.0000p 0 531.0000p {vdd} 581.5000p {vdd}
+ 593.5000p 0 644.0000p 0 656.0000p {vdd} 706.5000p {vdd} 718.5000p 0 769.0000p 0 781.0000p {vdd} 831.5000p {vdd}
+ 843.5000p 0 894.0000p 0 906.0000p {vdd} 956.5000p {vdd} 968.5000p 0 1019.0000p 0 1031.0000p {vdd} 1081.5000p {vdd}
+ 1093.5000p 0 1144.0000p 0 1156.0000p {vdd} 1206.5000p {vdd} 1218.5000p 0 1269.0000p 0 1281.0000p {vdd} 1331.5000p {vdd}
+ 1343.5000p 0 1394.0000p 0 1406.0000p {vdd} 1456.5000p {vdd} 1468.5000p 0 1519.0000p 0 1531.0000p {vdd} 1581.5000p {vdd}
+ 1593.5000p 0 1644.0000p 0 1656.0000p {vdd} 1706.5000p {vdd} 1718.5000p 0 1769.0000p 0 1781.0000p {vdd} 1831.5000p {vdd}
+ 1843.5000p 0 1894.0000p 0 1906.0000p {vdd} 1956.5000p {vdd} 1968.5000p 0 2019.0000p 0 2031.0000p {vdd} 2081.5000p {vdd}
+ 2093.5000p 0 2144.0000p 0 2156.0000p {vdd} 2206.5000p {vdd} 2218.5000p 0 2269.0000p 0 2281.0000p {vdd} 2331.5000p {vdd}
+ 2343.5000p 0)
Rstrobe strobe_src strobe_in 50
Vrst rst_src 0 pwl(
+ 0 {vdd} 95.0000p {vdd} 105.0000p 0)
Rrst rst_src rst_in 1000
Vgate_en gate_en_src 0 pwl(
+ 0 0 145.0000p 0 155.0000p {vdd})
Rgate_en gate_en_src gate_en_in 1000
Vopen open_src 0 pwl(
+ 0 0 195.0000p 0 205.0000p {vdd} 245.0000p {vdd} 255.0000p 0)
Ropen open_src open_in 1000

* Data of every slice, each pin from its own source, tests placed across the sampling edges
Vinp_b0 inp_b0_src 0 pwl(
+ 0 {vdd} 399.1500p {vdd} 411.1500p 0 524.1500p 0 536.1500p {vdd} 672.4000p {vdd} 684.4000p 0 742.0607p 0
+ 754.0607p {vdd} 921.5000p {vdd} 933.5000p 0 991.2250p 0 1003.2250p {vdd} 1174.9714p {vdd} 1186.9714p 0 1244.6321p 0
+ 1256.6321p {vdd} 1425.1000p {vdd} 1437.1000p 0 1494.8250p 0 1506.8250p {vdd} 1677.5429p {vdd} 1689.5429p 0 1747.2036p 0
+ 1759.2036p {vdd} 1928.7000p {vdd} 1940.7000p 0 1998.4250p 0 2010.4250p {vdd} 2180.1143p {vdd} 2192.1143p 0 2249.7750p 0
+ 2261.7750p {vdd})
Rinp_b0 inp_b0_src inp_b0 50
Vinn_b0 inn_b0_src 0 pwl(
+ 0 0 399.1500p 0 411.1500p {vdd} 524.1500p {vdd} 536.1500p 0 672.4000p 0 684.4000p {vdd} 742.0607p {vdd}
+ 754.0607p 0 921.5000p 0 933.5000p {vdd} 991.2250p {vdd} 1003.2250p 0 1174.9714p 0 1186.9714p {vdd} 1244.6321p {vdd}
+ 1256.6321p 0 1425.1000p 0 1437.1000p {vdd} 1494.8250p {vdd} 1506.8250p 0 1677.5429p 0 1689.5429p {vdd} 1747.2036p {vdd}
+ 1759.2036p 0 1928.7000p 0 1940.7000p {vdd} 1998.4250p {vdd} 2010.4250p 0 2180.1143p 0 2192.1143p {vdd} 2249.7750p {vdd}
+ 2261.7750p 0)
Rinn_b0 inn_b0_src inn_b0 50
Vinp_b1 inp_b1_src 0 pwl(
+ 0 {vdd} 399.1500p {vdd} 411.1500p 0 547.0786p 0 559.0786p {vdd} 616.7393p {vdd} 628.7393p 0 797.7214p 0
+ 809.7214p {vdd} 867.5750p {vdd} 879.5750p 0 1049.6500p 0 1061.6500p {vdd} 1119.3107p {vdd} 1131.3107p 0 1300.2929p 0
+ 1312.2929p {vdd} 1371.1750p {vdd} 1383.1750p 0 1552.2214p 0 1564.2214p {vdd} 1621.8821p {vdd} 1633.8821p 0 1802.8643p 0
+ 1814.8643p {vdd} 1874.7750p {vdd} 1886.7750p 0 2054.7929p 0 2066.7929p {vdd} 2124.4536p {vdd} 2136.4536p 0 2305.4357p 0
+ 2317.4357p {vdd})
Rinp_b1 inp_b1_src inp_b1 50
Vinn_b1 inn_b1_src 0 pwl(
+ 0 0 399.1500p 0 411.1500p {vdd} 547.0786p {vdd} 559.0786p 0 616.7393p 0 628.7393p {vdd} 797.7214p {vdd}
+ 809.7214p 0 867.5750p 0 879.5750p {vdd} 1049.6500p {vdd} 1061.6500p 0 1119.3107p 0 1131.3107p {vdd} 1300.2929p {vdd}
+ 1312.2929p 0 1371.1750p 0 1383.1750p {vdd} 1552.2214p {vdd} 1564.2214p 0 1621.8821p 0 1633.8821p {vdd} 1802.8643p {vdd}
+ 1814.8643p 0 1874.7750p 0 1886.7750p {vdd} 2054.7929p {vdd} 2066.7929p 0 2124.4536p 0 2136.4536p {vdd} 2305.4357p {vdd}
+ 2317.4357p 0)
Rinn_b1 inn_b1_src inn_b1 50
Vinp_b2 inp_b2_src 0 pwl(
+ 0 {vdd} 461.6500p {vdd} 473.6500p 0 554.0786p 0 566.0786p {vdd} 735.0607p {vdd} 747.0607p 0 804.7214p 0
+ 816.7214p {vdd} 984.2250p {vdd} 996.2250p 0 1056.6500p 0 1068.6500p {vdd} 1237.6321p {vdd} 1249.6321p 0 1307.2929p 0
+ 1319.2929p {vdd} 1487.8250p {vdd} 1499.8250p 0 1559.2214p 0 1571.2214p {vdd} 1740.2036p {vdd} 1752.2036p 0 1809.8643p 0
+ 1821.8643p {vdd} 1991.4250p {vdd} 2003.4250p 0 2061.7929p 0 2073.7929p {vdd} 2242.7750p {vdd} 2254.7750p 0 2312.4357p 0
+ 2324.4357p {vdd})
Rinp_b2 inp_b2_src inp_b2 50
Vinn_b2 inn_b2_src 0 pwl(
+ 0 0 461.6500p 0 473.6500p {vdd} 554.0786p {vdd} 566.0786p 0 735.0607p 0 747.0607p {vdd} 804.7214p {vdd}
+ 816.7214p 0 984.2250p 0 996.2250p {vdd} 1056.6500p {vdd} 1068.6500p 0 1237.6321p 0 1249.6321p {vdd} 1307.2929p {vdd}
+ 1319.2929p 0 1487.8250p 0 1499.8250p {vdd} 1559.2214p {vdd} 1571.2214p 0 1740.2036p 0 1752.2036p {vdd} 1809.8643p {vdd}
+ 1821.8643p 0 1991.4250p 0 2003.4250p {vdd} 2061.7929p {vdd} 2073.7929p 0 2242.7750p 0 2254.7750p {vdd} 2312.4357p {vdd}
+ 2324.4357p 0)
Rinn_b2 inn_b2_src inn_b2 50
Vinp_b3 inp_b3_src 0 pwl(
+ 0 {vdd} 461.6500p {vdd} 473.6500p 0 609.7393p 0 621.7393p {vdd} 679.4000p {vdd} 691.4000p 0 860.3821p 0
+ 872.3821p {vdd} 928.5000p {vdd} 940.5000p 0 1112.3107p 0 1124.3107p {vdd} 1181.9714p {vdd} 1193.9714p 0 1362.9536p 0
+ 1374.9536p {vdd} 1432.1000p {vdd} 1444.1000p 0 1614.8821p 0 1626.8821p {vdd} 1684.5429p {vdd} 1696.5429p 0 1865.5250p 0
+ 1877.5250p {vdd} 1935.7000p {vdd} 1947.7000p 0 2117.4536p 0 2129.4536p {vdd} 2187.1143p {vdd} 2199.1143p 0 2368.0964p 0
+ 2380.0964p {vdd})
Rinp_b3 inp_b3_src inp_b3 50
Vinn_b3 inn_b3_src 0 pwl(
+ 0 0 461.6500p 0 473.6500p {vdd} 609.7393p {vdd} 621.7393p 0 679.4000p 0 691.4000p {vdd} 860.3821p {vdd}
+ 872.3821p 0 928.5000p 0 940.5000p {vdd} 1112.3107p {vdd} 1124.3107p 0 1181.9714p 0 1193.9714p {vdd} 1362.9536p {vdd}
+ 1374.9536p 0 1432.1000p 0 1444.1000p {vdd} 1614.8821p {vdd} 1626.8821p 0 1684.5429p 0 1696.5429p {vdd} 1865.5250p {vdd}
+ 1877.5250p 0 1935.7000p 0 1947.7000p {vdd} 2117.4536p {vdd} 2129.4536p 0 2187.1143p 0 2199.1143p {vdd} 2368.0964p {vdd}
+ 2380.0964p 0)
Rinn_b3 inn_b3_src inn_b3 50
Vinp_b4 inp_b4_src 0 pwl(
+ 0 {vdd} 399.1500p {vdd} 411.1500p 0 524.1500p 0 536.1500p {vdd} 673.6857p {vdd} 685.6857p 0 743.3464p 0
+ 755.3464p {vdd} 923.3000p {vdd} 935.3000p 0 993.0250p 0 1005.0250p {vdd} 1176.2571p {vdd} 1188.2571p 0 1245.9179p 0
+ 1257.9179p {vdd} 1426.9000p {vdd} 1438.9000p 0 1496.6250p 0 1508.6250p {vdd} 1678.8286p {vdd} 1690.8286p 0 1748.4893p 0
+ 1760.4893p {vdd} 1930.5000p {vdd} 1942.5000p 0 2000.2250p 0 2012.2250p {vdd} 2181.4000p {vdd} 2193.4000p 0 2251.0607p 0
+ 2263.0607p {vdd})
Rinp_b4 inp_b4_src inp_b4 50
Vinn_b4 inn_b4_src 0 pwl(
+ 0 0 399.1500p 0 411.1500p {vdd} 524.1500p {vdd} 536.1500p 0 673.6857p 0 685.6857p {vdd} 743.3464p {vdd}
+ 755.3464p 0 923.3000p 0 935.3000p {vdd} 993.0250p {vdd} 1005.0250p 0 1176.2571p 0 1188.2571p {vdd} 1245.9179p {vdd}
+ 1257.9179p 0 1426.9000p 0 1438.9000p {vdd} 1496.6250p {vdd} 1508.6250p 0 1678.8286p 0 1690.8286p {vdd} 1748.4893p {vdd}
+ 1760.4893p 0 1930.5000p 0 1942.5000p {vdd} 2000.2250p {vdd} 2012.2250p 0 2181.4000p 0 2193.4000p {vdd} 2251.0607p {vdd}
+ 2263.0607p 0)
Rinn_b4 inn_b4_src inn_b4 50
Vinp_b5 inp_b5_src 0 pwl(
+ 0 {vdd} 399.1500p {vdd} 411.1500p 0 548.3643p 0 560.3643p {vdd} 618.0250p {vdd} 630.0250p 0 799.0071p 0
+ 811.0071p {vdd} 869.3750p {vdd} 881.3750p 0 1050.9357p 0 1062.9357p {vdd} 1120.5964p {vdd} 1132.5964p 0 1301.5786p 0
+ 1313.5786p {vdd} 1372.9750p {vdd} 1384.9750p 0 1553.5071p 0 1565.5071p {vdd} 1623.1679p {vdd} 1635.1679p 0 1804.1500p 0
+ 1816.1500p {vdd} 1876.5750p {vdd} 1888.5750p 0 2056.0786p 0 2068.0786p {vdd} 2125.7393p {vdd} 2137.7393p 0 2306.7214p 0
+ 2318.7214p {vdd})
Rinp_b5 inp_b5_src inp_b5 50
Vinn_b5 inn_b5_src 0 pwl(
+ 0 0 399.1500p 0 411.1500p {vdd} 548.3643p {vdd} 560.3643p 0 618.0250p 0 630.0250p {vdd} 799.0071p {vdd}
+ 811.0071p 0 869.3750p 0 881.3750p {vdd} 1050.9357p {vdd} 1062.9357p 0 1120.5964p 0 1132.5964p {vdd} 1301.5786p {vdd}
+ 1313.5786p 0 1372.9750p 0 1384.9750p {vdd} 1553.5071p {vdd} 1565.5071p 0 1623.1679p 0 1635.1679p {vdd} 1804.1500p {vdd}
+ 1816.1500p 0 1876.5750p 0 1888.5750p {vdd} 2056.0786p {vdd} 2068.0786p 0 2125.7393p 0 2137.7393p {vdd} 2306.7214p {vdd}
+ 2318.7214p 0)
Rinn_b5 inn_b5_src inn_b5 50
Vinp_b6 inp_b6_src 0 pwl(
+ 0 {vdd} 461.6500p {vdd} 473.6500p 0 555.3643p 0 567.3643p {vdd} 736.3464p {vdd} 748.3464p 0 806.0071p 0
+ 818.0071p {vdd} 986.0250p {vdd} 998.0250p 0 1057.9357p 0 1069.9357p {vdd} 1238.9179p {vdd} 1250.9179p 0 1308.5786p 0
+ 1320.5786p {vdd} 1489.6250p {vdd} 1501.6250p 0 1560.5071p 0 1572.5071p {vdd} 1741.4893p {vdd} 1753.4893p 0 1811.1500p 0
+ 1823.1500p {vdd} 1993.2250p {vdd} 2005.2250p 0 2063.0786p 0 2075.0786p {vdd} 2244.0607p {vdd} 2256.0607p 0 2313.7214p 0
+ 2325.7214p {vdd})
Rinp_b6 inp_b6_src inp_b6 50
Vinn_b6 inn_b6_src 0 pwl(
+ 0 0 461.6500p 0 473.6500p {vdd} 555.3643p {vdd} 567.3643p 0 736.3464p 0 748.3464p {vdd} 806.0071p {vdd}
+ 818.0071p 0 986.0250p 0 998.0250p {vdd} 1057.9357p {vdd} 1069.9357p 0 1238.9179p 0 1250.9179p {vdd} 1308.5786p {vdd}
+ 1320.5786p 0 1489.6250p 0 1501.6250p {vdd} 1560.5071p {vdd} 1572.5071p 0 1741.4893p 0 1753.4893p {vdd} 1811.1500p {vdd}
+ 1823.1500p 0 1993.2250p 0 2005.2250p {vdd} 2063.0786p {vdd} 2075.0786p 0 2244.0607p 0 2256.0607p {vdd} 2313.7214p {vdd}
+ 2325.7214p 0)
Rinn_b6 inn_b6_src inn_b6 50
Vinp_b7 inp_b7_src 0 pwl(
+ 0 {vdd} 461.6500p {vdd} 473.6500p 0 611.0250p 0 623.0250p {vdd} 680.6857p {vdd} 692.6857p 0 861.6679p 0
+ 873.6679p {vdd} 930.3000p {vdd} 942.3000p 0 1113.5964p 0 1125.5964p {vdd} 1183.2571p {vdd} 1195.2571p 0 1364.2393p 0
+ 1376.2393p {vdd} 1433.9000p {vdd} 1445.9000p 0 1616.1679p 0 1628.1679p {vdd} 1685.8286p {vdd} 1697.8286p 0 1866.8107p 0
+ 1878.8107p {vdd} 1937.5000p {vdd} 1949.5000p 0 2118.7393p 0 2130.7393p {vdd} 2188.4000p {vdd} 2200.4000p 0 2369.3821p 0
+ 2381.3821p {vdd})
Rinp_b7 inp_b7_src inp_b7 50
Vinn_b7 inn_b7_src 0 pwl(
+ 0 0 461.6500p 0 473.6500p {vdd} 611.0250p {vdd} 623.0250p 0 680.6857p 0 692.6857p {vdd} 861.6679p {vdd}
+ 873.6679p 0 930.3000p 0 942.3000p {vdd} 1113.5964p {vdd} 1125.5964p 0 1183.2571p 0 1195.2571p {vdd} 1364.2393p {vdd}
+ 1376.2393p 0 1433.9000p 0 1445.9000p {vdd} 1616.1679p {vdd} 1628.1679p 0 1685.8286p 0 1697.8286p {vdd} 1866.8107p {vdd}
+ 1878.8107p 0 1937.5000p 0 1949.5000p {vdd} 2118.7393p {vdd} 2130.7393p 0 2188.4000p 0 2200.4000p {vdd} 2369.3821p {vdd}
+ 2381.3821p 0)
Rinn_b7 inn_b7_src inn_b7 50
.tran 1p 2950p 0 2p uic
* stimulus end

* Logic controls through a code driver each, and the strobe as the interpolator drives it
Xrst rst_in rst vdd 0 code_drive
Xgate_en gate_en_in gate_en vdd 0 code_drive
Xopen open_in open vdd 0 code_drive
Xstrobe strobe_in strobe vdd 0 code_drive

* Sampler clocks and the divider
Xclk_buf strobe clk_r clk_f vdd 0 clk_buf
Xdivider clk_r open gate_en rst c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 wstbd fwd close vdd 0 clk_div
Xclose close close_load vdd 0 code_drive

* Data drivers, each pin pair as the deskew output drives it
* Each pin's inverter takes the complement of that pin's level
.subckt data_driver inp_b inn_b inp inn vdd vss
Ntp inp inp_b vdd vdd pmos_slvt l=20n nfin=5 asej={aj(5)} adej={aj(5)} psej={pj(5)} pdej={pj(5)}
Ntn inp inp_b vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ncp inn inn_b vdd vdd pmos_slvt l=20n nfin=5 asej={aj(5)} adej={aj(5)} psej={pj(5)} pdej={pj(5)}
Ncn inn inn_b vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nkfp inn inp vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nkfn inn inp vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nkrp inp inn vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nkrn inp inn vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Cw_inp inp vss {0.15f*wire*cscale}
Cw_inn inn vss {0.15f*wire*cscale}
.ends data_driver

* Byte routes of both sampler clocks and of the divider phases
* Each clock's slices hang on the other clock's trunk, since the tee repeaters invert
Xroute_r clk_f clk_r0 clk_r1 clk_r2 clk_r3 clk_r4 clk_r5 clk_r6 clk_r7 vdd 0 clock_route
Xroute_f clk_r clk_f0 clk_f1 clk_f2 clk_f3 clk_f4 clk_f5 clk_f6 clk_f7 vdd 0 clock_route
Xroute_c2_1 c2_1 c2_1_0 c2_1_1 c2_1_2 c2_1_3 c2_1_4 c2_1_5 c2_1_6 c2_1_7 0 phase_route
Xroute_c2_0 c2_0 c2_0_0 c2_0_1 c2_0_2 c2_0_3 c2_0_4 c2_0_5 c2_0_6 c2_0_7 0 phase_route
Xroute_c4_3 c4_3 c4_3_0 c4_3_1 c4_3_2 c4_3_3 c4_3_4 c4_3_5 c4_3_6 c4_3_7 0 phase_route
Xroute_c4_2 c4_2 c4_2_0 c4_2_1 c4_2_2 c4_2_3 c4_2_4 c4_2_5 c4_2_6 c4_2_7 0 phase_route
Xroute_c4_1 c4_1 c4_1_0 c4_1_1 c4_1_2 c4_1_3 c4_1_4 c4_1_5 c4_1_6 c4_1_7 0 phase_route
Xroute_c4_0 c4_0 c4_0_0 c4_0_1 c4_0_2 c4_0_3 c4_0_4 c4_0_5 c4_0_6 c4_0_7 0 phase_route

* Eight slices, each on its own taps
Xdata0 inp_b0 inn_b0 inp0 inn0 vdd 0 data_driver
Xsampler_r0 clk_r0 inp0 inn0 dr0 drb0 vdd 0 sampler
Xsampler_f0 clk_f0 inp0 inn0 df0 dfb0 vdd 0 sampler
Xdemux0 dr0 df0 c2_1_0 c2_0_0 c4_3_0 c4_2_0 c4_1_0 c4_0_0 qd0_7 qd0_6 qd0_5 qd0_4 qd0_3 qd0_2 qd0_1 qd0_0 vdd 0 demux
Xdata1 inp_b1 inn_b1 inp1 inn1 vdd 0 data_driver
Xsampler_r1 clk_r1 inp1 inn1 dr1 drb1 vdd 0 sampler
Xsampler_f1 clk_f1 inp1 inn1 df1 dfb1 vdd 0 sampler
Xdemux1 dr1 df1 c2_1_1 c2_0_1 c4_3_1 c4_2_1 c4_1_1 c4_0_1 q1_7 q1_6 q1_5 q1_4 q1_3 q1_2 q1_1 q1_0 vdd 0 demux
Xdata2 inp_b2 inn_b2 inp2 inn2 vdd 0 data_driver
Xsampler_r2 clk_r2 inp2 inn2 dr2 drb2 vdd 0 sampler
Xsampler_f2 clk_f2 inp2 inn2 df2 dfb2 vdd 0 sampler
Xdemux2 dr2 df2 c2_1_2 c2_0_2 c4_3_2 c4_2_2 c4_1_2 c4_0_2 q2_7 q2_6 q2_5 q2_4 q2_3 q2_2 q2_1 q2_0 vdd 0 demux
Xdata3 inp_b3 inn_b3 inp3 inn3 vdd 0 data_driver
Xsampler_r3 clk_r3 inp3 inn3 dr3 drb3 vdd 0 sampler
Xsampler_f3 clk_f3 inp3 inn3 df3 dfb3 vdd 0 sampler
Xdemux3 dr3 df3 c2_1_3 c2_0_3 c4_3_3 c4_2_3 c4_1_3 c4_0_3 q3_7 q3_6 q3_5 q3_4 q3_3 q3_2 q3_1 q3_0 vdd 0 demux
Xdata4 inp_b4 inn_b4 inp4 inn4 vdd 0 data_driver
Xsampler_r4 clk_r4 inp4 inn4 dr4 drb4 vdd 0 sampler
Xsampler_f4 clk_f4 inp4 inn4 df4 dfb4 vdd 0 sampler
Xdemux4 dr4 df4 c2_1_4 c2_0_4 c4_3_4 c4_2_4 c4_1_4 c4_0_4 q4_7 q4_6 q4_5 q4_4 q4_3 q4_2 q4_1 q4_0 vdd 0 demux
Xdata5 inp_b5 inn_b5 inp5 inn5 vdd 0 data_driver
Xsampler_r5 clk_r5 inp5 inn5 dr5 drb5 vdd 0 sampler
Xsampler_f5 clk_f5 inp5 inn5 df5 dfb5 vdd 0 sampler
Xdemux5 dr5 df5 c2_1_5 c2_0_5 c4_3_5 c4_2_5 c4_1_5 c4_0_5 q5_7 q5_6 q5_5 q5_4 q5_3 q5_2 q5_1 q5_0 vdd 0 demux
Xdata6 inp_b6 inn_b6 inp6 inn6 vdd 0 data_driver
Xsampler_r6 clk_r6 inp6 inn6 dr6 drb6 vdd 0 sampler
Xsampler_f6 clk_f6 inp6 inn6 df6 dfb6 vdd 0 sampler
Xdemux6 dr6 df6 c2_1_6 c2_0_6 c4_3_6 c4_2_6 c4_1_6 c4_0_6 q6_7 q6_6 q6_5 q6_4 q6_3 q6_2 q6_1 q6_0 vdd 0 demux
Xdata7 inp_b7 inn_b7 inp7 inn7 vdd 0 data_driver
Xsampler_r7 clk_r7 inp7 inn7 dr7 drb7 vdd 0 sampler
Xsampler_f7 clk_f7 inp7 inn7 df7 dfb7 vdd 0 sampler
Xdemux7 dr7 df7 c2_1_7 c2_0_7 c4_3_7 c4_2_7 c4_1_7 c4_0_7 q7_7 q7_6 q7_5 q7_4 q7_3 q7_2 q7_1 q7_0 vdd 0 demux

* FIFO pins: the whole byte's write clock and flag on one load cell behind the far slice's routes,
* eight D pins on every other bit
Xfifo qd0_7 qd0_6 qd0_5 qd0_4 qd0_3 qd0_2 qd0_1 qd0_0 fwd wstbd q0_7 q0_6 q0_5 q0_4 q0_3 q0_2 q0_1 q0_0 fw wstb 0 fifo_load
Cq1_0 q1_0 0 {8*fifo_d_cap}
Cq1_1 q1_1 0 {8*fifo_d_cap}
Cq1_2 q1_2 0 {8*fifo_d_cap}
Cq1_3 q1_3 0 {8*fifo_d_cap}
Cq1_4 q1_4 0 {8*fifo_d_cap}
Cq1_5 q1_5 0 {8*fifo_d_cap}
Cq1_6 q1_6 0 {8*fifo_d_cap}
Cq1_7 q1_7 0 {8*fifo_d_cap}
Cq2_0 q2_0 0 {8*fifo_d_cap}
Cq2_1 q2_1 0 {8*fifo_d_cap}
Cq2_2 q2_2 0 {8*fifo_d_cap}
Cq2_3 q2_3 0 {8*fifo_d_cap}
Cq2_4 q2_4 0 {8*fifo_d_cap}
Cq2_5 q2_5 0 {8*fifo_d_cap}
Cq2_6 q2_6 0 {8*fifo_d_cap}
Cq2_7 q2_7 0 {8*fifo_d_cap}
Cq3_0 q3_0 0 {8*fifo_d_cap}
Cq3_1 q3_1 0 {8*fifo_d_cap}
Cq3_2 q3_2 0 {8*fifo_d_cap}
Cq3_3 q3_3 0 {8*fifo_d_cap}
Cq3_4 q3_4 0 {8*fifo_d_cap}
Cq3_5 q3_5 0 {8*fifo_d_cap}
Cq3_6 q3_6 0 {8*fifo_d_cap}
Cq3_7 q3_7 0 {8*fifo_d_cap}
Cq4_0 q4_0 0 {8*fifo_d_cap}
Cq4_1 q4_1 0 {8*fifo_d_cap}
Cq4_2 q4_2 0 {8*fifo_d_cap}
Cq4_3 q4_3 0 {8*fifo_d_cap}
Cq4_4 q4_4 0 {8*fifo_d_cap}
Cq4_5 q4_5 0 {8*fifo_d_cap}
Cq4_6 q4_6 0 {8*fifo_d_cap}
Cq4_7 q4_7 0 {8*fifo_d_cap}
Cq5_0 q5_0 0 {8*fifo_d_cap}
Cq5_1 q5_1 0 {8*fifo_d_cap}
Cq5_2 q5_2 0 {8*fifo_d_cap}
Cq5_3 q5_3 0 {8*fifo_d_cap}
Cq5_4 q5_4 0 {8*fifo_d_cap}
Cq5_5 q5_5 0 {8*fifo_d_cap}
Cq5_6 q5_6 0 {8*fifo_d_cap}
Cq5_7 q5_7 0 {8*fifo_d_cap}
Cq6_0 q6_0 0 {8*fifo_d_cap}
Cq6_1 q6_1 0 {8*fifo_d_cap}
Cq6_2 q6_2 0 {8*fifo_d_cap}
Cq6_3 q6_3 0 {8*fifo_d_cap}
Cq6_4 q6_4 0 {8*fifo_d_cap}
Cq6_5 q6_5 0 {8*fifo_d_cap}
Cq6_6 q6_6 0 {8*fifo_d_cap}
Cq6_7 q6_7 0 {8*fifo_d_cap}
Cq7_0 q7_0 0 {8*fifo_d_cap}
Cq7_1 q7_1 0 {8*fifo_d_cap}
Cq7_2 q7_2 0 {8*fifo_d_cap}
Cq7_3 q7_3 0 {8*fifo_d_cap}
Cq7_4 q7_4 0 {8*fifo_d_cap}
Cq7_5 q7_5 0 {8*fifo_d_cap}
Cq7_6 q7_6 0 {8*fifo_d_cap}
Cq7_7 q7_7 0 {8*fifo_d_cap}

* The first-word flag has no reset, so the run starts it low, as a burst after any other leaves it
.ic v(xdivider.fwl_s)={vdd}

* KLU takes about 7% off this deck and leaves every figure as it was
* Newton tolerances of 0.1 mV and 1 nA: timing moves by under 0.1 ps, and each time point takes fewer iterations
.options klu vntol=1e-4 abstol=1e-9

.control
save v(clk_r) v(clk_f) v(clk_r0) v(clk_f0) v(clk_r1) v(clk_f1) v(clk_r2) v(clk_f2) v(clk_r3) v(clk_f3) v(clk_r4) v(clk_f4) v(clk_r5) v(clk_f5) v(clk_r6) v(clk_f6) v(clk_r7) v(clk_f7) v(wstb) v(fw) v(strobe_src) v(inp0) v(inp1) v(inp2) v(inp3) v(inp4) v(inp5) v(inp6) v(inp7) v(inn0) v(inn1) v(inn2) v(inn3) v(inn4) v(inn5) v(inn6) v(inn7) v(q0_0) v(q0_1) v(q0_2) v(q0_3) v(q0_4) v(q0_5) v(q0_6) v(q0_7) v(q1_0) v(q1_1) v(q1_2) v(q1_3) v(q1_4) v(q1_5) v(q1_6) v(q1_7) v(q2_0) v(q2_1) v(q2_2)
save v(q2_3) v(q2_4) v(q2_5) v(q2_6) v(q2_7) v(q3_0) v(q3_1) v(q3_2) v(q3_3) v(q3_4) v(q3_5) v(q3_6) v(q3_7) v(q4_0) v(q4_1) v(q4_2) v(q4_3) v(q4_4) v(q4_5) v(q4_6) v(q4_7) v(q5_0) v(q5_1) v(q5_2) v(q5_3) v(q5_4) v(q5_5) v(q5_6) v(q5_7) v(q6_0) v(q6_1) v(q6_2) v(q6_3) v(q6_4) v(q6_5) v(q6_6) v(q6_7) v(q7_0) v(q7_1) v(q7_2) v(q7_3) v(q7_4) v(q7_5) v(q7_6) v(q7_7)
run
write capture_sweep_tb.raw
quit
.endc

.end
