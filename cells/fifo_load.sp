* Read FIFO flop pins and their routes

* 12.5 um of data route
* M7 0.16 um wide between VSS shields: 2.51 ohm/um and 0.27 fF/um (doc/floorplan.rst)
.subckt data_section a b vss
Ca a vss {0.5*12.5*0.27f*wire*cscale}
Rab a b {12.5*2.51*rscale}
Cb b vss {0.5*12.5*0.27f*wire*cscale}
.ends data_section

* 100 um from the far slice's demux to the logic's pin edge
.subckt data_route demux pin vss
X1 demux n1 vss data_section
X2 n1 n2 vss data_section
X3 n2 n3 vss data_section
X4 n3 n4 vss data_section
X5 n4 n5 vss data_section
X6 n5 n6 vss data_section
X7 n6 n7 vss data_section
X8 n7 pin vss data_section
.ends data_route

* Routes of the far slice's word and of the divider's flag and word strobe, and the FIFO flop pins
* fw and wstb run 25 um straight back from clk_div to the logic. fifo_d_cap and fifo_clk_cap are the
* D and CLK pin capacitances of DFFHQNx1_ASAP7_75t_R, which the bench script writes as .param lines
* from the RVT SEQ Liberty of the corner's process. They do not follow cscale, because the Liberty
* of that process already holds the corner.
.subckt fifo_load q7 q6 q5 q4 q3 q2 q1 q0 fw wstb q7_pin q6_pin q5_pin q4_pin q3_pin q2_pin q1_pin q0_pin fw_pin wstb_pin vss
Xq7 q7 q7_pin vss data_route
Xq6 q6 q6_pin vss data_route
Xq5 q5 q5_pin vss data_route
Xq4 q4 q4_pin vss data_route
Xq3 q3 q3_pin vss data_route
Xq2 q2 q2_pin vss data_route
Xq1 q1 q1_pin vss data_route
Xq0 q0 q0_pin vss data_route
Xfw1 fw fw_mid vss data_section
Xfw2 fw_mid fw_pin vss data_section
Xwstb1 wstb wstb_mid vss data_section
Xwstb2 wstb_mid wstb_pin vss data_section

* Eight FIFO entries on every data bit and the first-word flag
Cq7 q7_pin vss {8*fifo_d_cap}
Cq6 q6_pin vss {8*fifo_d_cap}
Cq5 q5_pin vss {8*fifo_d_cap}
Cq4 q4_pin vss {8*fifo_d_cap}
Cq3 q3_pin vss {8*fifo_d_cap}
Cq2 q2_pin vss {8*fifo_d_cap}
Cq1 q1_pin vss {8*fifo_d_cap}
Cq0 q0_pin vss {8*fifo_d_cap}
Cfw fw_pin vss {8*fifo_d_cap}

* Write clock: 8 entries of 65 bits and the 4-bit Gray write pointer
Cwstb wstb_pin vss {524*fifo_clk_cap}
.ends fifo_load
