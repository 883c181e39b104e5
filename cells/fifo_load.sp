* Read FIFO flop pins
* fifo_d_cap and fifo_clk_cap are the D and CLK pin capacitances of DFFHQNx1_ASAP7_75t_R, which
* the bench script writes as .param lines from the RVT SEQ Liberty of the corner's process. They
* do not follow cscale, because the Liberty of that process already holds the corner.
.subckt fifo_load q7 q6 q5 q4 q3 q2 q1 q0 fw wstb vss

* Eight FIFO entries on every data bit and the first-word flag
Cq7 q7 vss {8*fifo_d_cap}
Cq6 q6 vss {8*fifo_d_cap}
Cq5 q5 vss {8*fifo_d_cap}
Cq4 q4 vss {8*fifo_d_cap}
Cq3 q3 vss {8*fifo_d_cap}
Cq2 q2 vss {8*fifo_d_cap}
Cq1 q1 vss {8*fifo_d_cap}
Cq0 q0 vss {8*fifo_d_cap}
Cfw fw vss {8*fifo_d_cap}

* Write clock: 8 entries of 65 bits and the 4-bit Gray write pointer
Cwstb wstb vss {524*fifo_clk_cap}
.ends fifo_load
