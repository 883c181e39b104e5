Capture path: samplers, divider and demux over two bursts and a short one

* Supply
Vdd vdd 0 {vdd}

* Inverters for the drivers
.subckt inv2 in out vdd
Nip out in vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nin out in 0 0 nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
.ends inv2
.subckt inv4 in out vdd
Nip out in vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nin out in 0 0 nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
.ends inv4
.subckt inv16 in out vdd
Nip out in vdd vdd pmos_lvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)}
Nin out in 0 0 nmos_lvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)}
.ends inv16
.subckt inv96 in out vdd
Nip out in vdd vdd pmos_slvt l=20n nfin=96 asej={aj(96)} adej={aj(96)} psej={pj(96)} pdej={pj(96)}
Nin out in 0 0 nmos_slvt l=20n nfin=96 asej={aj(96)} adej={aj(96)} psej={pj(96)} pdej={pj(96)}
.ends inv96

* Strobe: two bursts of 16 cycles, a short burst of 10 cycles, then 4 cycles after the freeze
Vclkr clkrsrc 0 pwl(0.00p 0 994.00p 0 1006.00p {vdd} 1056.50p {vdd} 1068.50p 0 1119.00p 0 1131.00p {vdd} 1181.50p {vdd} 1193.50p 0 1244.00p 0 1256.00p {vdd} 1306.50p {vdd} 1318.50p 0 1369.00p 0 1381.00p {vdd} 1431.50p {vdd} 1443.50p 0 1494.00p 0 1506.00p {vdd} 1556.50p {vdd} 1568.50p 0 1619.00p 0 1631.00p {vdd} 1681.50p {vdd} 1693.50p 0 1744.00p 0 1756.00p {vdd} 1806.50p {vdd} 1818.50p 0 1869.00p 0 1881.00p {vdd} 1931.50p {vdd} 1943.50p 0 1994.00p 0 2006.00p {vdd} 2056.50p {vdd} 2068.50p 0 2119.00p 0 2131.00p {vdd} 2181.50p {vdd} 2193.50p 0 2244.00p 0 2256.00p {vdd} 2306.50p {vdd} 2318.50p 0 2369.00p 0 2381.00p {vdd} 2431.50p {vdd} 2443.50p 0 2494.00p 0 2506.00p {vdd} 2556.50p {vdd} 2568.50p 0 2619.00p 0 2631.00p {vdd} 2681.50p {vdd} 2693.50p 0 2744.00p 0 2756.00p {vdd} 2806.50p {vdd} 2818.50p 0 2869.00p 0 2881.00p {vdd} 2931.50p {vdd} 2943.50p 0 4194.00p 0 4206.00p {vdd} 4256.50p {vdd} 4268.50p 0 4319.00p 0 4331.00p {vdd} 4381.50p {vdd} 4393.50p 0 4444.00p 0 4456.00p {vdd} 4506.50p {vdd} 4518.50p 0 4569.00p 0 4581.00p {vdd} 4631.50p {vdd} 4643.50p 0 4694.00p 0 4706.00p {vdd} 4756.50p {vdd} 4768.50p 0 4819.00p 0 4831.00p {vdd} 4881.50p {vdd} 4893.50p 0 4944.00p 0 4956.00p {vdd} 5006.50p {vdd} 5018.50p 0 5069.00p 0 5081.00p {vdd} 5131.50p {vdd} 5143.50p 0 5194.00p 0 5206.00p {vdd} 5256.50p {vdd} 5268.50p 0 5319.00p 0 5331.00p {vdd} 5381.50p {vdd} 5393.50p 0 5444.00p 0 5456.00p {vdd} 5506.50p {vdd} 5518.50p 0 5569.00p 0 5581.00p {vdd} 5631.50p {vdd} 5643.50p 0 5694.00p 0 5706.00p {vdd} 5756.50p {vdd} 5768.50p 0 5819.00p 0 5831.00p {vdd} 5881.50p {vdd} 5893.50p 0 5944.00p 0 5956.00p {vdd} 6006.50p {vdd} 6018.50p 0 6069.00p 0 6081.00p {vdd} 6131.50p {vdd} 6143.50p 0 7194.00p 0 7206.00p {vdd} 7256.50p {vdd} 7268.50p 0 7319.00p 0 7331.00p {vdd} 7381.50p {vdd} 7393.50p 0 7444.00p 0 7456.00p {vdd} 7506.50p {vdd} 7518.50p 0 7569.00p 0 7581.00p {vdd} 7631.50p {vdd} 7643.50p 0 7694.00p 0 7706.00p {vdd} 7756.50p {vdd} 7768.50p 0 7819.00p 0 7831.00p {vdd} 7881.50p {vdd} 7893.50p 0 7944.00p 0 7956.00p {vdd} 8006.50p {vdd} 8018.50p 0 8069.00p 0 8081.00p {vdd} 8131.50p {vdd} 8143.50p 0 8194.00p 0 8206.00p {vdd} 8256.50p {vdd} 8268.50p 0 8319.00p 0 8331.00p {vdd} 8381.50p {vdd} 8393.50p 0 8794.00p 0 8806.00p {vdd} 8856.50p {vdd} 8868.50p 0 8919.00p 0 8931.00p {vdd} 8981.50p {vdd} 8993.50p 0 9044.00p 0 9056.00p {vdd} 9106.50p {vdd} 9118.50p 0 9169.00p 0 9181.00p {vdd} 9231.50p {vdd} 9243.50p 0)
Vclkf clkfsrc 0 pwl(0.00p {vdd} 994.00p {vdd} 1006.00p 0 1056.50p 0 1068.50p {vdd} 1119.00p {vdd} 1131.00p 0 1181.50p 0 1193.50p {vdd} 1244.00p {vdd} 1256.00p 0 1306.50p 0 1318.50p {vdd} 1369.00p {vdd} 1381.00p 0 1431.50p 0 1443.50p {vdd} 1494.00p {vdd} 1506.00p 0 1556.50p 0 1568.50p {vdd} 1619.00p {vdd} 1631.00p 0 1681.50p 0 1693.50p {vdd} 1744.00p {vdd} 1756.00p 0 1806.50p 0 1818.50p {vdd} 1869.00p {vdd} 1881.00p 0 1931.50p 0 1943.50p {vdd} 1994.00p {vdd} 2006.00p 0 2056.50p 0 2068.50p {vdd} 2119.00p {vdd} 2131.00p 0 2181.50p 0 2193.50p {vdd} 2244.00p {vdd} 2256.00p 0 2306.50p 0 2318.50p {vdd} 2369.00p {vdd} 2381.00p 0 2431.50p 0 2443.50p {vdd} 2494.00p {vdd} 2506.00p 0 2556.50p 0 2568.50p {vdd} 2619.00p {vdd} 2631.00p 0 2681.50p 0 2693.50p {vdd} 2744.00p {vdd} 2756.00p 0 2806.50p 0 2818.50p {vdd} 2869.00p {vdd} 2881.00p 0 2931.50p 0 2943.50p {vdd} 4194.00p {vdd} 4206.00p 0 4256.50p 0 4268.50p {vdd} 4319.00p {vdd} 4331.00p 0 4381.50p 0 4393.50p {vdd} 4444.00p {vdd} 4456.00p 0 4506.50p 0 4518.50p {vdd} 4569.00p {vdd} 4581.00p 0 4631.50p 0 4643.50p {vdd} 4694.00p {vdd} 4706.00p 0 4756.50p 0 4768.50p {vdd} 4819.00p {vdd} 4831.00p 0 4881.50p 0 4893.50p {vdd} 4944.00p {vdd} 4956.00p 0 5006.50p 0 5018.50p {vdd} 5069.00p {vdd} 5081.00p 0 5131.50p 0 5143.50p {vdd} 5194.00p {vdd} 5206.00p 0 5256.50p 0 5268.50p {vdd} 5319.00p {vdd} 5331.00p 0 5381.50p 0 5393.50p {vdd} 5444.00p {vdd} 5456.00p 0 5506.50p 0 5518.50p {vdd} 5569.00p {vdd} 5581.00p 0 5631.50p 0 5643.50p {vdd} 5694.00p {vdd} 5706.00p 0 5756.50p 0 5768.50p {vdd} 5819.00p {vdd} 5831.00p 0 5881.50p 0 5893.50p {vdd} 5944.00p {vdd} 5956.00p 0 6006.50p 0 6018.50p {vdd} 6069.00p {vdd} 6081.00p 0 6131.50p 0 6143.50p {vdd} 7194.00p {vdd} 7206.00p 0 7256.50p 0 7268.50p {vdd} 7319.00p {vdd} 7331.00p 0 7381.50p 0 7393.50p {vdd} 7444.00p {vdd} 7456.00p 0 7506.50p 0 7518.50p {vdd} 7569.00p {vdd} 7581.00p 0 7631.50p 0 7643.50p {vdd} 7694.00p {vdd} 7706.00p 0 7756.50p 0 7768.50p {vdd} 7819.00p {vdd} 7831.00p 0 7881.50p 0 7893.50p {vdd} 7944.00p {vdd} 7956.00p 0 8006.50p 0 8018.50p {vdd} 8069.00p {vdd} 8081.00p 0 8131.50p 0 8143.50p {vdd} 8194.00p {vdd} 8206.00p 0 8256.50p 0 8268.50p {vdd} 8319.00p {vdd} 8331.00p 0 8381.50p 0 8393.50p {vdd} 8794.00p {vdd} 8806.00p 0 8856.50p 0 8868.50p {vdd} 8919.00p {vdd} 8931.00p 0 8981.50p 0 8993.50p {vdd} 9044.00p {vdd} 9056.00p 0 9106.50p 0 9118.50p {vdd} 9169.00p {vdd} 9181.00p 0 9231.50p 0 9243.50p {vdd})
* Each trunk is driven as clk_buf drives it, three stages from the opposite source
Xckr1 clkfsrc clkrmid vdd inv4
Xckr2 clkrmid clkrpre vdd inv16
Xckr3 clkrpre trunk_r vdd inv96
Xckf1 clkrsrc clkfmid vdd inv4
Xckf2 clkfmid clkfpre vdd inv16
Xckf3 clkfpre trunk_f vdd inv96

* PRBS7 data pair, bit centres on the strobe edges
* The sources lead by 9 ps because the strobe driver is one stage longer and heavier, and td
* delays them by about the clock route's latency to the far slice.
Vdatan datansrc 0 pwl(0.00p 0 1347.75p 0 1357.75p {vdd} 1410.25p {vdd} 1420.25p 0 1722.75p 0 1732.75p {vdd} 1847.75p {vdd} 1857.75p 0 2097.75p 0 2107.75p {vdd} 2160.25p {vdd} 2170.25p 0 2222.75p 0 2232.75p {vdd} 2285.25p {vdd} 2295.25p 0 2472.75p 0 2482.75p {vdd} 2722.75p {vdd} 2732.75p 0 2847.75p 0 2857.75p {vdd} 2910.25p {vdd} 2920.25p 0 4297.75p 0 4307.75p {vdd} 4360.25p {vdd} 4370.25p 0 4422.75p 0 4432.75p {vdd} 4547.75p {vdd} 4557.75p 0 4672.75p 0 4682.75p {vdd} 4860.25p {vdd} 4870.25p 0 4922.75p 0 4932.75p {vdd} 4985.25p {vdd} 4995.25p 0 5047.75p 0 5057.75p {vdd} 5110.25p {vdd} 5120.25p 0 5235.25p 0 5245.25p {vdd} 5547.75p {vdd} 5557.75p 0 5610.25p 0 5620.25p {vdd} 5672.75p {vdd} 5682.75p 0 5922.75p 0 5932.75p {vdd} 6110.25p {vdd} 6120.25p 0) td=30p
Vdatap datapsrc 0 pwl(0.00p {vdd} 1347.75p {vdd} 1357.75p 0 1410.25p 0 1420.25p {vdd} 1722.75p {vdd} 1732.75p 0 1847.75p 0 1857.75p {vdd} 2097.75p {vdd} 2107.75p 0 2160.25p 0 2170.25p {vdd} 2222.75p {vdd} 2232.75p 0 2285.25p 0 2295.25p {vdd} 2472.75p {vdd} 2482.75p 0 2722.75p 0 2732.75p {vdd} 2847.75p {vdd} 2857.75p 0 2910.25p 0 2920.25p {vdd} 4297.75p {vdd} 4307.75p 0 4360.25p 0 4370.25p {vdd} 4422.75p {vdd} 4432.75p 0 4547.75p 0 4557.75p {vdd} 4672.75p {vdd} 4682.75p 0 4860.25p 0 4870.25p {vdd} 4922.75p {vdd} 4932.75p 0 4985.25p 0 4995.25p {vdd} 5047.75p {vdd} 5057.75p 0 5110.25p 0 5120.25p {vdd} 5235.25p {vdd} 5245.25p 0 5547.75p 0 5557.75p {vdd} 5610.25p {vdd} 5620.25p 0 5672.75p 0 5682.75p {vdd} 5922.75p {vdd} 5932.75p 0 6110.25p 0 6120.25p {vdd}) td=30p
Xdatap datapsrc inp vdd inv4
Xdatan datansrc inn vdd inv4

* Gate open pulse 400 ps ahead of each burst, 50 ps wide
Vopen opensrc 0 pwl(0.00p 0 594.00p 0 606.00p {vdd} 644.00p {vdd} 656.00p 0 3794.00p 0 3806.00p {vdd} 3844.00p {vdd} 3856.00p 0 6894.00p 0 6906.00p {vdd} 6944.00p {vdd} 6956.00p 0)
Xop1 opensrc openmid vdd inv2
Xop2 openmid open vdd inv2

* gate_en around each burst
* It falls after the fourth word strobe of each full burst, and 160 ps after the short
* burst stops mid-word, so that the divider must freeze with c4_3 low.
Vgate gatesrc 0 pwl(0.00p 0 444.00p 0 456.00p {vdd} 3444.00p {vdd} 3456.00p 0 3644.00p 0 3656.00p {vdd} 6644.00p {vdd} 6656.00p 0 6794.00p 0 6806.00p {vdd} 8544.00p {vdd} 8556.00p 0)
Xge1 gatesrc gatemid vdd inv2
Xge2 gatemid gate_en vdd inv2

* Reset at power-up only
Vrst rstsrc 0 pwl(0.00p {vdd} 294.00p {vdd} 306.00p 0)
Xrs1 rstsrc rstmid vdd inv2
Xrs2 rstmid rst vdd inv2

* Capture path of the far slice, DQ0
Xsampr clk_r inp inn dr drb vdd 0 sampler
Xsampf clk_f inp inn df dfb vdd 0 sampler
Xdiv trunk_r open gate_en rst c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 wstbd fwd close vdd 0 clk_div
Xdemux dr df c2_1_far c2_0_far c4_3_far c4_2_far c4_1_far c4_0_far qd7 qd6 qd5 qd4 qd3 qd2 qd1 qd0 vdd 0 demux

* Byte routes of the sampler clocks and divider phases with the other seven slices' pins
* The tee repeaters invert, so each clock's slices hang on the other clock's trunk.
Xroute_r trunk_f clk_r_near clk_r vdd 0 clock_load
Xroute_f trunk_r clk_f_near clk_f vdd 0 clock_load
Xroute_demux c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 c2_1_far c2_0_far c4_3_far c4_2_far c4_1_far c4_0_far vdd 0 demux_load

* Next stages: the routes to the read FIFO's flop pins on q, fw and wstb, and the gate close input
Xfifo qd7 qd6 qd5 qd4 qd3 qd2 qd1 qd0 fwd wstbd q7 q6 q5 q4 q3 q2 q1 q0 fw wstb 0 fifo_load
Xlc close cl vdd inv2

.option rshunt=1e12 vntol=1e-4 abstol=1e-9
* Start from zero because the operating point of the latches does not converge cleanly. A 2 ps cap
* and Newton tolerances of 0.1 mV and 1 nA move every margin by under 0.2 ps against a 1 ps cap at tt.
.tran 1p 9500p 0 2p uic

.control
run
write capture_tb.raw v(clk_r) v(clk_f) v(inp) v(inn) v(dr) v(df) v(open) v(gate_en) v(rst) v(fw) v(c2_1) v(c2_0) v(c4_3) v(c4_2) v(c4_1) v(c4_0) v(wstb) v(close) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(xdemux.late) v(xdemux.load) v(c2_1_far) v(c2_0_far) v(c4_3_far) v(c4_2_far) v(c4_1_far) v(c4_0_far) v(clk_r_near) v(trunk_r)
.endc
.end
