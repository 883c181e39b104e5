Capture chain of a byte: samplers, demux and divider, data moved across the clock

* Supply
Vdd vdd 0 {vdd}

* stimulus begin
* Written by kouread/blocks.py (python3 -m kouread.blocks decks); edit the generator
* Strobe bursts, each after an open pulse; gate_en falls between bursts to freeze the divider
Vstrobe strobe_src 0 pwl(
+ 0 0 494.0000p 0 506.0000p {vdd} 556.5000p {vdd} 568.5000p 0 619.0000p 0 631.0000p {vdd} 681.5000p {vdd}
+ 693.5000p 0 744.0000p 0 756.0000p {vdd} 806.5000p {vdd} 818.5000p 0 869.0000p 0 881.0000p {vdd} 931.5000p {vdd}
+ 943.5000p 0 994.0000p 0 1006.0000p {vdd} 1056.5000p {vdd} 1068.5000p 0 1119.0000p 0 1131.0000p {vdd} 1181.5000p {vdd}
+ 1193.5000p 0 1244.0000p 0 1256.0000p {vdd} 1306.5000p {vdd} 1318.5000p 0 1369.0000p 0 1381.0000p {vdd} 1431.5000p {vdd}
+ 1443.5000p 0 1494.0000p 0 1506.0000p {vdd} 1556.5000p {vdd} 1568.5000p 0 1619.0000p 0 1631.0000p {vdd} 1681.5000p {vdd}
+ 1693.5000p 0 1744.0000p 0 1756.0000p {vdd} 1806.5000p {vdd} 1818.5000p 0 1869.0000p 0 1881.0000p {vdd} 1931.5000p {vdd}
+ 1943.5000p 0 1994.0000p 0 2006.0000p {vdd} 2056.5000p {vdd} 2068.5000p 0 2119.0000p 0 2131.0000p {vdd} 2181.5000p {vdd}
+ 2193.5000p 0 2244.0000p 0 2256.0000p {vdd} 2306.5000p {vdd} 2318.5000p 0 2369.0000p 0 2381.0000p {vdd} 2431.5000p {vdd}
+ 2443.5000p 0)
Rstrobe strobe_src strobe_in 50
Vrst rst_src 0 pwl(
+ 0 {vdd} 145.0000p {vdd} 155.0000p 0)
Rrst rst_src rst_in 1000
Vgate_en gate_en_src 0 pwl(
+ 0 0 195.0000p 0 205.0000p {vdd})
Rgate_en gate_en_src gate_en_in 1000
Vopen open_src 0 pwl(
+ 0 0 295.0000p 0 305.0000p {vdd} 345.0000p {vdd} 355.0000p 0)
Ropen open_src open_in 1000

* Data of every slice, each pin from its own source, tests placed across the sampling edges
Vinp_b0 inp_b0_src 0 pwl(
+ 0 {vdd} 499.1500p {vdd} 511.1500p 0 624.1500p 0 636.1500p {vdd} 772.4000p {vdd} 784.4000p 0 842.0607p 0
+ 854.0607p {vdd} 1021.5000p {vdd} 1033.5000p 0 1091.2250p 0 1103.2250p {vdd} 1274.9714p {vdd} 1286.9714p 0 1344.6321p 0
+ 1356.6321p {vdd} 1525.1000p {vdd} 1537.1000p 0 1594.8250p 0 1606.8250p {vdd} 1777.5429p {vdd} 1789.5429p 0 1847.2036p 0
+ 1859.2036p {vdd} 2028.7000p {vdd} 2040.7000p 0 2098.4250p 0 2110.4250p {vdd} 2280.1143p {vdd} 2292.1143p 0 2349.7750p 0
+ 2361.7750p {vdd})
Rinp_b0 inp_b0_src inp_b0 50
Vinn_b0 inn_b0_src 0 pwl(
+ 0 0 499.1500p 0 511.1500p {vdd} 624.1500p {vdd} 636.1500p 0 772.4000p 0 784.4000p {vdd} 842.0607p {vdd}
+ 854.0607p 0 1021.5000p 0 1033.5000p {vdd} 1091.2250p {vdd} 1103.2250p 0 1274.9714p 0 1286.9714p {vdd} 1344.6321p {vdd}
+ 1356.6321p 0 1525.1000p 0 1537.1000p {vdd} 1594.8250p {vdd} 1606.8250p 0 1777.5429p 0 1789.5429p {vdd} 1847.2036p {vdd}
+ 1859.2036p 0 2028.7000p 0 2040.7000p {vdd} 2098.4250p {vdd} 2110.4250p 0 2280.1143p 0 2292.1143p {vdd} 2349.7750p {vdd}
+ 2361.7750p 0)
Rinn_b0 inn_b0_src inn_b0 50
Vinp_b1 inp_b1_src 0 pwl(
+ 0 {vdd} 499.1500p {vdd} 511.1500p 0 647.0786p 0 659.0786p {vdd} 716.7393p {vdd} 728.7393p 0 897.7214p 0
+ 909.7214p {vdd} 967.5750p {vdd} 979.5750p 0 1149.6500p 0 1161.6500p {vdd} 1219.3107p {vdd} 1231.3107p 0 1400.2929p 0
+ 1412.2929p {vdd} 1471.1750p {vdd} 1483.1750p 0 1652.2214p 0 1664.2214p {vdd} 1721.8821p {vdd} 1733.8821p 0 1902.8643p 0
+ 1914.8643p {vdd} 1974.7750p {vdd} 1986.7750p 0 2154.7929p 0 2166.7929p {vdd} 2224.4536p {vdd} 2236.4536p 0 2405.4357p 0
+ 2417.4357p {vdd})
Rinp_b1 inp_b1_src inp_b1 50
Vinn_b1 inn_b1_src 0 pwl(
+ 0 0 499.1500p 0 511.1500p {vdd} 647.0786p {vdd} 659.0786p 0 716.7393p 0 728.7393p {vdd} 897.7214p {vdd}
+ 909.7214p 0 967.5750p 0 979.5750p {vdd} 1149.6500p {vdd} 1161.6500p 0 1219.3107p 0 1231.3107p {vdd} 1400.2929p {vdd}
+ 1412.2929p 0 1471.1750p 0 1483.1750p {vdd} 1652.2214p {vdd} 1664.2214p 0 1721.8821p 0 1733.8821p {vdd} 1902.8643p {vdd}
+ 1914.8643p 0 1974.7750p 0 1986.7750p {vdd} 2154.7929p {vdd} 2166.7929p 0 2224.4536p 0 2236.4536p {vdd} 2405.4357p {vdd}
+ 2417.4357p 0)
Rinn_b1 inn_b1_src inn_b1 50
Vinp_b2 inp_b2_src 0 pwl(
+ 0 {vdd} 561.6500p {vdd} 573.6500p 0 654.0786p 0 666.0786p {vdd} 835.0607p {vdd} 847.0607p 0 904.7214p 0
+ 916.7214p {vdd} 1084.2250p {vdd} 1096.2250p 0 1156.6500p 0 1168.6500p {vdd} 1337.6321p {vdd} 1349.6321p 0 1407.2929p 0
+ 1419.2929p {vdd} 1587.8250p {vdd} 1599.8250p 0 1659.2214p 0 1671.2214p {vdd} 1840.2036p {vdd} 1852.2036p 0 1909.8643p 0
+ 1921.8643p {vdd} 2091.4250p {vdd} 2103.4250p 0 2161.7929p 0 2173.7929p {vdd} 2342.7750p {vdd} 2354.7750p 0 2412.4357p 0
+ 2424.4357p {vdd})
Rinp_b2 inp_b2_src inp_b2 50
Vinn_b2 inn_b2_src 0 pwl(
+ 0 0 561.6500p 0 573.6500p {vdd} 654.0786p {vdd} 666.0786p 0 835.0607p 0 847.0607p {vdd} 904.7214p {vdd}
+ 916.7214p 0 1084.2250p 0 1096.2250p {vdd} 1156.6500p {vdd} 1168.6500p 0 1337.6321p 0 1349.6321p {vdd} 1407.2929p {vdd}
+ 1419.2929p 0 1587.8250p 0 1599.8250p {vdd} 1659.2214p {vdd} 1671.2214p 0 1840.2036p 0 1852.2036p {vdd} 1909.8643p {vdd}
+ 1921.8643p 0 2091.4250p 0 2103.4250p {vdd} 2161.7929p {vdd} 2173.7929p 0 2342.7750p 0 2354.7750p {vdd} 2412.4357p {vdd}
+ 2424.4357p 0)
Rinn_b2 inn_b2_src inn_b2 50
Vinp_b3 inp_b3_src 0 pwl(
+ 0 {vdd} 561.6500p {vdd} 573.6500p 0 709.7393p 0 721.7393p {vdd} 779.4000p {vdd} 791.4000p 0 960.3821p 0
+ 972.3821p {vdd} 1028.5000p {vdd} 1040.5000p 0 1212.3107p 0 1224.3107p {vdd} 1281.9714p {vdd} 1293.9714p 0 1462.9536p 0
+ 1474.9536p {vdd} 1532.1000p {vdd} 1544.1000p 0 1714.8821p 0 1726.8821p {vdd} 1784.5429p {vdd} 1796.5429p 0 1965.5250p 0
+ 1977.5250p {vdd} 2035.7000p {vdd} 2047.7000p 0 2217.4536p 0 2229.4536p {vdd} 2287.1143p {vdd} 2299.1143p 0 2468.0964p 0
+ 2480.0964p {vdd})
Rinp_b3 inp_b3_src inp_b3 50
Vinn_b3 inn_b3_src 0 pwl(
+ 0 0 561.6500p 0 573.6500p {vdd} 709.7393p {vdd} 721.7393p 0 779.4000p 0 791.4000p {vdd} 960.3821p {vdd}
+ 972.3821p 0 1028.5000p 0 1040.5000p {vdd} 1212.3107p {vdd} 1224.3107p 0 1281.9714p 0 1293.9714p {vdd} 1462.9536p {vdd}
+ 1474.9536p 0 1532.1000p 0 1544.1000p {vdd} 1714.8821p {vdd} 1726.8821p 0 1784.5429p 0 1796.5429p {vdd} 1965.5250p {vdd}
+ 1977.5250p 0 2035.7000p 0 2047.7000p {vdd} 2217.4536p {vdd} 2229.4536p 0 2287.1143p 0 2299.1143p {vdd} 2468.0964p {vdd}
+ 2480.0964p 0)
Rinn_b3 inn_b3_src inn_b3 50
Vinp_b4 inp_b4_src 0 pwl(
+ 0 {vdd} 499.1500p {vdd} 511.1500p 0 624.1500p 0 636.1500p {vdd} 773.6857p {vdd} 785.6857p 0 843.3464p 0
+ 855.3464p {vdd} 1023.3000p {vdd} 1035.3000p 0 1093.0250p 0 1105.0250p {vdd} 1276.2571p {vdd} 1288.2571p 0 1345.9179p 0
+ 1357.9179p {vdd} 1526.9000p {vdd} 1538.9000p 0 1596.6250p 0 1608.6250p {vdd} 1778.8286p {vdd} 1790.8286p 0 1848.4893p 0
+ 1860.4893p {vdd} 2030.5000p {vdd} 2042.5000p 0 2100.2250p 0 2112.2250p {vdd} 2281.4000p {vdd} 2293.4000p 0 2351.0607p 0
+ 2363.0607p {vdd})
Rinp_b4 inp_b4_src inp_b4 50
Vinn_b4 inn_b4_src 0 pwl(
+ 0 0 499.1500p 0 511.1500p {vdd} 624.1500p {vdd} 636.1500p 0 773.6857p 0 785.6857p {vdd} 843.3464p {vdd}
+ 855.3464p 0 1023.3000p 0 1035.3000p {vdd} 1093.0250p {vdd} 1105.0250p 0 1276.2571p 0 1288.2571p {vdd} 1345.9179p {vdd}
+ 1357.9179p 0 1526.9000p 0 1538.9000p {vdd} 1596.6250p {vdd} 1608.6250p 0 1778.8286p 0 1790.8286p {vdd} 1848.4893p {vdd}
+ 1860.4893p 0 2030.5000p 0 2042.5000p {vdd} 2100.2250p {vdd} 2112.2250p 0 2281.4000p 0 2293.4000p {vdd} 2351.0607p {vdd}
+ 2363.0607p 0)
Rinn_b4 inn_b4_src inn_b4 50
Vinp_b5 inp_b5_src 0 pwl(
+ 0 {vdd} 499.1500p {vdd} 511.1500p 0 648.3643p 0 660.3643p {vdd} 718.0250p {vdd} 730.0250p 0 899.0071p 0
+ 911.0071p {vdd} 969.3750p {vdd} 981.3750p 0 1150.9357p 0 1162.9357p {vdd} 1220.5964p {vdd} 1232.5964p 0 1401.5786p 0
+ 1413.5786p {vdd} 1472.9750p {vdd} 1484.9750p 0 1653.5071p 0 1665.5071p {vdd} 1723.1679p {vdd} 1735.1679p 0 1904.1500p 0
+ 1916.1500p {vdd} 1976.5750p {vdd} 1988.5750p 0 2156.0786p 0 2168.0786p {vdd} 2225.7393p {vdd} 2237.7393p 0 2406.7214p 0
+ 2418.7214p {vdd})
Rinp_b5 inp_b5_src inp_b5 50
Vinn_b5 inn_b5_src 0 pwl(
+ 0 0 499.1500p 0 511.1500p {vdd} 648.3643p {vdd} 660.3643p 0 718.0250p 0 730.0250p {vdd} 899.0071p {vdd}
+ 911.0071p 0 969.3750p 0 981.3750p {vdd} 1150.9357p {vdd} 1162.9357p 0 1220.5964p 0 1232.5964p {vdd} 1401.5786p {vdd}
+ 1413.5786p 0 1472.9750p 0 1484.9750p {vdd} 1653.5071p {vdd} 1665.5071p 0 1723.1679p 0 1735.1679p {vdd} 1904.1500p {vdd}
+ 1916.1500p 0 1976.5750p 0 1988.5750p {vdd} 2156.0786p {vdd} 2168.0786p 0 2225.7393p 0 2237.7393p {vdd} 2406.7214p {vdd}
+ 2418.7214p 0)
Rinn_b5 inn_b5_src inn_b5 50
Vinp_b6 inp_b6_src 0 pwl(
+ 0 {vdd} 561.6500p {vdd} 573.6500p 0 655.3643p 0 667.3643p {vdd} 836.3464p {vdd} 848.3464p 0 906.0071p 0
+ 918.0071p {vdd} 1086.0250p {vdd} 1098.0250p 0 1157.9357p 0 1169.9357p {vdd} 1338.9179p {vdd} 1350.9179p 0 1408.5786p 0
+ 1420.5786p {vdd} 1589.6250p {vdd} 1601.6250p 0 1660.5071p 0 1672.5071p {vdd} 1841.4893p {vdd} 1853.4893p 0 1911.1500p 0
+ 1923.1500p {vdd} 2093.2250p {vdd} 2105.2250p 0 2163.0786p 0 2175.0786p {vdd} 2344.0607p {vdd} 2356.0607p 0 2413.7214p 0
+ 2425.7214p {vdd})
Rinp_b6 inp_b6_src inp_b6 50
Vinn_b6 inn_b6_src 0 pwl(
+ 0 0 561.6500p 0 573.6500p {vdd} 655.3643p {vdd} 667.3643p 0 836.3464p 0 848.3464p {vdd} 906.0071p {vdd}
+ 918.0071p 0 1086.0250p 0 1098.0250p {vdd} 1157.9357p {vdd} 1169.9357p 0 1338.9179p 0 1350.9179p {vdd} 1408.5786p {vdd}
+ 1420.5786p 0 1589.6250p 0 1601.6250p {vdd} 1660.5071p {vdd} 1672.5071p 0 1841.4893p 0 1853.4893p {vdd} 1911.1500p {vdd}
+ 1923.1500p 0 2093.2250p 0 2105.2250p {vdd} 2163.0786p {vdd} 2175.0786p 0 2344.0607p 0 2356.0607p {vdd} 2413.7214p {vdd}
+ 2425.7214p 0)
Rinn_b6 inn_b6_src inn_b6 50
Vinp_b7 inp_b7_src 0 pwl(
+ 0 {vdd} 561.6500p {vdd} 573.6500p 0 711.0250p 0 723.0250p {vdd} 780.6857p {vdd} 792.6857p 0 961.6679p 0
+ 973.6679p {vdd} 1030.3000p {vdd} 1042.3000p 0 1213.5964p 0 1225.5964p {vdd} 1283.2571p {vdd} 1295.2571p 0 1464.2393p 0
+ 1476.2393p {vdd} 1533.9000p {vdd} 1545.9000p 0 1716.1679p 0 1728.1679p {vdd} 1785.8286p {vdd} 1797.8286p 0 1966.8107p 0
+ 1978.8107p {vdd} 2037.5000p {vdd} 2049.5000p 0 2218.7393p 0 2230.7393p {vdd} 2288.4000p {vdd} 2300.4000p 0 2469.3821p 0
+ 2481.3821p {vdd})
Rinp_b7 inp_b7_src inp_b7 50
Vinn_b7 inn_b7_src 0 pwl(
+ 0 0 561.6500p 0 573.6500p {vdd} 711.0250p {vdd} 723.0250p 0 780.6857p 0 792.6857p {vdd} 961.6679p {vdd}
+ 973.6679p 0 1030.3000p 0 1042.3000p {vdd} 1213.5964p {vdd} 1225.5964p 0 1283.2571p 0 1295.2571p {vdd} 1464.2393p {vdd}
+ 1476.2393p 0 1533.9000p 0 1545.9000p {vdd} 1716.1679p {vdd} 1728.1679p 0 1785.8286p 0 1797.8286p {vdd} 1966.8107p {vdd}
+ 1978.8107p 0 2037.5000p 0 2049.5000p {vdd} 2218.7393p {vdd} 2230.7393p 0 2288.4000p 0 2300.4000p {vdd} 2469.3821p {vdd}
+ 2481.3821p 0)
Rinn_b7 inn_b7_src inn_b7 50
.tran 1p 3300p 0 2p uic
* stimulus end

* Logic controls through a code driver each, and the strobe as the interpolator drives it
Xrst rst_in rst vdd 0 code_drive
Xgate_en gate_en_in gate_en vdd 0 code_drive
Xopen open_in open vdd 0 code_drive
Xstrobe strobe_in strobe vdd 0 code_drive

* Sampler clocks and the divider
Xclk_buf strobe clk_r clk_f vdd 0 clk_buf
Xdivider clk_r open gate_en rst c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 wstb fw close vdd 0 clk_div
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

* Eight slices, the whole fan-out of both sampler clocks and of the divider phases
Xdata0 inp_b0 inn_b0 inp0 inn0 vdd 0 data_driver
Xsampler_r0 clk_r inp0 inn0 dr0 drb0 vdd 0 sampler
Xsampler_f0 clk_f inp0 inn0 df0 dfb0 vdd 0 sampler
Xdemux0 dr0 df0 c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 q0_7 q0_6 q0_5 q0_4 q0_3 q0_2 q0_1 q0_0 vdd 0 demux
Xdata1 inp_b1 inn_b1 inp1 inn1 vdd 0 data_driver
Xsampler_r1 clk_r inp1 inn1 dr1 drb1 vdd 0 sampler
Xsampler_f1 clk_f inp1 inn1 df1 dfb1 vdd 0 sampler
Xdemux1 dr1 df1 c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 q1_7 q1_6 q1_5 q1_4 q1_3 q1_2 q1_1 q1_0 vdd 0 demux
Xdata2 inp_b2 inn_b2 inp2 inn2 vdd 0 data_driver
Xsampler_r2 clk_r inp2 inn2 dr2 drb2 vdd 0 sampler
Xsampler_f2 clk_f inp2 inn2 df2 dfb2 vdd 0 sampler
Xdemux2 dr2 df2 c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 q2_7 q2_6 q2_5 q2_4 q2_3 q2_2 q2_1 q2_0 vdd 0 demux
Xdata3 inp_b3 inn_b3 inp3 inn3 vdd 0 data_driver
Xsampler_r3 clk_r inp3 inn3 dr3 drb3 vdd 0 sampler
Xsampler_f3 clk_f inp3 inn3 df3 dfb3 vdd 0 sampler
Xdemux3 dr3 df3 c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 q3_7 q3_6 q3_5 q3_4 q3_3 q3_2 q3_1 q3_0 vdd 0 demux
Xdata4 inp_b4 inn_b4 inp4 inn4 vdd 0 data_driver
Xsampler_r4 clk_r inp4 inn4 dr4 drb4 vdd 0 sampler
Xsampler_f4 clk_f inp4 inn4 df4 dfb4 vdd 0 sampler
Xdemux4 dr4 df4 c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 q4_7 q4_6 q4_5 q4_4 q4_3 q4_2 q4_1 q4_0 vdd 0 demux
Xdata5 inp_b5 inn_b5 inp5 inn5 vdd 0 data_driver
Xsampler_r5 clk_r inp5 inn5 dr5 drb5 vdd 0 sampler
Xsampler_f5 clk_f inp5 inn5 df5 dfb5 vdd 0 sampler
Xdemux5 dr5 df5 c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 q5_7 q5_6 q5_5 q5_4 q5_3 q5_2 q5_1 q5_0 vdd 0 demux
Xdata6 inp_b6 inn_b6 inp6 inn6 vdd 0 data_driver
Xsampler_r6 clk_r inp6 inn6 dr6 drb6 vdd 0 sampler
Xsampler_f6 clk_f inp6 inn6 df6 dfb6 vdd 0 sampler
Xdemux6 dr6 df6 c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 q6_7 q6_6 q6_5 q6_4 q6_3 q6_2 q6_1 q6_0 vdd 0 demux
Xdata7 inp_b7 inn_b7 inp7 inn7 vdd 0 data_driver
Xsampler_r7 clk_r inp7 inn7 dr7 drb7 vdd 0 sampler
Xsampler_f7 clk_f inp7 inn7 df7 dfb7 vdd 0 sampler
Xdemux7 dr7 df7 c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 q7_7 q7_6 q7_5 q7_4 q7_3 q7_2 q7_1 q7_0 vdd 0 demux

* FIFO pins: the whole byte's write clock and flag on one load cell, eight D pins on every other bit
Xfifo q0_7 q0_6 q0_5 q0_4 q0_3 q0_2 q0_1 q0_0 fw wstb 0 fifo_load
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

.control
save v(clk_r) v(clk_f) v(wstb) v(fw) v(strobe_src) v(inp0) v(inp1) v(inp2) v(inp3) v(inp4) v(inp5) v(inp6) v(inp7) v(inn0) v(inn1) v(inn2) v(inn3) v(inn4) v(inn5) v(inn6) v(inn7) v(q0_0) v(q0_1) v(q0_2) v(q0_3) v(q0_4) v(q0_5) v(q0_6) v(q0_7) v(q1_0) v(q1_1) v(q1_2) v(q1_3) v(q1_4) v(q1_5) v(q1_6) v(q1_7) v(q2_0) v(q2_1) v(q2_2)
save v(q2_3) v(q2_4) v(q2_5) v(q2_6) v(q2_7) v(q3_0) v(q3_1) v(q3_2) v(q3_3) v(q3_4) v(q3_5) v(q3_6) v(q3_7) v(q4_0) v(q4_1) v(q4_2) v(q4_3) v(q4_4) v(q4_5) v(q4_6) v(q4_7) v(q5_0) v(q5_1) v(q5_2) v(q5_3) v(q5_4) v(q5_5) v(q5_6) v(q5_7) v(q6_0) v(q6_1) v(q6_2) v(q6_3) v(q6_4) v(q6_5) v(q6_6) v(q6_7) v(q7_0) v(q7_1) v(q7_2) v(q7_3) v(q7_4) v(q7_5) v(q7_6) v(q7_7)
run
write capture_sweep_tb.raw
quit
.endc

.end
