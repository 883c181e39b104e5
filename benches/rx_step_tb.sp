Step response of the DQ receiver

* Supplies
Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}

* VREF at code 31 through the code drivers
Vv0 v0_src 0 {vdd}
Vv1 v1_src 0 {vdd}
Vv2 v2_src 0 {vdd}
Vv3 v3_src 0 {vdd}
Vv4 v4_src 0 {vdd}
Vv5 v5_src 0 0
Rv0 v0_src v0_in 1k
Rv1 v1_src v1_in 1k
Rv2 v2_src v2_in 1k
Rv3 v3_src v3_in 1k
Rv4 v4_src v4_in 1k
Rv5 v5_src v5_in 1k
Xv0 v0_in v0 vdd 0 code_drive
Xv1 v1_in v1 vdd 0 code_drive
Xv2 v2_in v2 vdd 0 code_drive
Xv3 v3_in v3 vdd 0 code_drive
Xv4 v4_in v4 vdd 0 code_drive
Xv5 v5_in v5 vdd 0 code_drive
Xdac v5 v4 v3 v2 v1 v0 vref vdd vddq 0 vref_dac

* Pad steps from the low level to the high level and back, 5 ps edges through 20 ohm
* 20 ohm is the DRAM driver and the termination in parallel, as the pad sees them.
Vpad pad_src 0 pwl(0 0 0.9975n 0 1.0025n {vddq/2} 1.6975n {vddq/2} 1.7025n 0)
Rpad pad_src pad 20

* Receiver
* Its outputs carry one inverter each in place of the replica, since the CTLE nodes do not
* see past the gain stage. It sits at the far end of the bias line as DQ0, and the DQS
* receiver's tails at the centre.
Xline ibias dq_bias vdd 0 bias_line
Xdqs_tails ibias vdd 0 rx_tail_load
Xbias ibias vdd 0 rx_bias
Xrx pad vref rx_out rx_outb dq_bias vdd 0 rx
Xload rx_out load vdd 0 code_drive
Xloadb rx_outb loadb vdd 0 code_drive

* Start from the operating point with vref held at the code 31 ladder level
* A run from zero leaves the byte's bias line charging for nanoseconds, past the first step.
.ic v(vref)={vddq*(1433+49.75*31)/(7433+63*49.75+1433)}

.tran 0.5p 2.4n 0 1p

* Newton tolerances of 0.1 mV and 1 nA: timing moves by under 0.1 ps, and each time point takes fewer iterations
.options vntol=1e-4 abstol=1e-9

.control
save v(pad) v(vref) v(xrx.ap) v(xrx.an) v(rx_out) v(ibias)
run
write rx_step_tb.raw
quit
.endc

.end
